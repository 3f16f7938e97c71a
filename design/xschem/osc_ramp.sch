v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp current sources, steered at their drains
IN: diode that the DAC sinks, up to 45 uA
Q high: source into VG, Q low: sink from VG
VG held near 0.375 V by the VSW amplifier} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -320 0 0 {name=p_0 lab=VDD}
C {iopin.sym} 120 -320 0 0 {name=p_1 lab=VSS}
C {iopin.sym} 240 -320 0 0 {name=p_2 lab=IN}
C {ipin.sym} 360 -320 0 0 {name=p_3 lab=Q}
C {ipin.sym} 480 -320 0 0 {name=p_4 lab=QB}
C {iopin.sym} 600 -320 0 0 {name=p_5 lab=VG}
C {iopin.sym} 720 -320 0 0 {name=p_6 lab=VSW}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPD l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l0 lab=IN}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 120 70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=VDD}
T {DAC diode, VSG 0.55 V at 45 uA} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MPM l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l4 lab=nd}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 540 70 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 540 100 0 0 {name=l7 lab=VDD}
T {copy for the sink} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MND l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l8 lab=nd}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=nd}
C {lab_pin.sym} 960 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=VSS}
T {sink diode, VDsat 0.15 V} 980 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MPS l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 0 {name=l12 lab=ps}
C {lab_pin.sym} 1340 100 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 1380 70 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l15 lab=VDD}
T {ramp source} 1400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 100 0 0 {name=MNS l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l16 lab=ns}
C {lab_pin.sym} 1760 100 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 1800 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1800 100 0 0 {name=l19 lab=VSS}
T {ramp sink} 1820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MPSON l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l20 lab=VG}
C {lab_pin.sym} 2180 100 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 2220 70 0 0 {name=l22 lab=ps}
C {lab_pin.sym} 2220 100 0 0 {name=l23 lab=VDD}
T {steer to VG} 2240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MPSOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 0 {name=l24 lab=VSW}
C {lab_pin.sym} 80 320 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 120 290 0 0 {name=l26 lab=ps}
C {lab_pin.sym} 120 320 0 0 {name=l27 lab=VDD}
T {dump into VSW, so the amplifier carries no ramp current} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MNSON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l28 lab=VG}
C {lab_pin.sym} 500 320 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 540 350 0 0 {name=l30 lab=ns}
C {lab_pin.sym} 540 320 0 0 {name=l31 lab=VSS}
T {steer from VG} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=MNSOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l32 lab=VSW}
C {lab_pin.sym} 920 320 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 960 350 0 0 {name=l34 lab=ns}
C {lab_pin.sym} 960 320 0 0 {name=l35 lab=VSS}
T {dump into VSW} 980 250 0 0 0.2 0.2 {}
