v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VSW integrator amplifier, C_T 10 pF from VSW to VG
OUT and VSW are joined one level up, so that a bench can break the loop
VDD 1.08 to 1.32 V, about 90 uA
VG common mode VRL + (VRH - VRL) / 4, VSW 0.2 to 0.86 V
loop about 60 MHz with the plate load} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -360 0 0 {name=p_0 lab=VDD}
C {iopin.sym} 120 -360 0 0 {name=p_1 lab=VSS}
C {iopin.sym} 240 -360 0 0 {name=p_2 lab=IBIAS}
C {ipin.sym} 360 -360 0 0 {name=p_3 lab=VRH}
C {ipin.sym} 480 -360 0 0 {name=p_4 lab=VRL}
C {iopin.sym} 600 -360 0 0 {name=p_5 lab=VG}
C {opin.sym} 720 -360 0 0 {name=p_6 lab=OUT}
C {iopin.sym} 840 -360 0 0 {name=p_7 lab=VSW}
C {opin.sym} 960 -360 0 0 {name=p_8 lab=VMID}
C {opin.sym} 1080 -360 0 0 {name=p_9 lab=VBN}
C {opin.sym} 1200 -360 0 0 {name=p_10 lab=VSWD}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RH1 w=1e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 0 {name=l0 lab=VRH}
C {lab_pin.sym} 100 130 0 0 {name=l1 lab=mh}
T {ladder, 52 k each} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=RH2 w=1e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 0 {name=l2 lab=mh}
C {lab_pin.sym} 520 130 0 0 {name=l3 lab=VMID}
C {sg13g2_pr/rppd.sym} 940 100 0 0 {name=RL1 w=1e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 70 0 0 {name=l4 lab=VMID}
C {lab_pin.sym} 940 130 0 0 {name=l5 lab=vcm}
C {sg13g2_pr/rppd.sym} 1360 100 0 0 {name=RL2 w=1e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 70 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 1360 130 0 0 {name=l7 lab=VRL}
C {sg13g2_pr/cap_cmim.sym} 1780 100 0 0 {name=CMID model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 0 {name=l8 lab=VMID}
C {lab_pin.sym} 1780 130 0 0 {name=l9 lab=VSS}
T {holds VMID against kickback} 1820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=CCM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 2200 130 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 320 0 0 {name=CT1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 290 0 0 {name=l12 lab=VSW}
C {lab_pin.sym} 100 350 0 0 {name=l13 lab=VG}
T {C_T, two halves of 5 pF} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=CT2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l14 lab=VSW}
C {lab_pin.sym} 520 350 0 0 {name=l15 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MPT l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 350 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 920 320 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 960 290 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 960 320 0 0 {name=l19 lab=VDD}
T {tail 30 uA} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MPA l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l20 lab=o0}
C {lab_pin.sym} 1340 320 0 0 {name=l21 lab=VG}
C {lab_pin.sym} 1380 290 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 1380 320 0 0 {name=l23 lab=tail}
T {input pair, gm1 sets the loop} 1400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 320 0 0 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 350 0 0 {name=l24 lab=o1}
C {lab_pin.sym} 1760 320 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 1800 290 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 1800 320 0 0 {name=l27 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MNA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l28 lab=o0}
C {lab_pin.sym} 2180 320 0 0 {name=l29 lab=o0}
C {lab_pin.sym} 2220 350 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2220 320 0 0 {name=l31 lab=VSS}
T {mirror, VGS matches MN2} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l32 lab=o1}
C {lab_pin.sym} 80 540 0 0 {name=l33 lab=o0}
C {lab_pin.sym} 120 570 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 120 540 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MN2 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l36 lab=OUT}
C {lab_pin.sym} 500 540 0 0 {name=l37 lab=o1}
C {lab_pin.sym} 540 570 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 540 540 0 0 {name=l39 lab=VSS}
T {gm2 1.2 mS, second pole above 150 MHz} 560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MP2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l40 lab=OUT}
C {lab_pin.sym} 920 540 0 0 {name=l41 lab=IBIAS}
C {lab_pin.sym} 960 510 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l43 lab=VDD}
T {sources 40 uA} 980 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 540 0 0 {name=CC model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 510 0 0 {name=l44 lab=OUT}
C {lab_pin.sym} 1360 570 0 0 {name=l45 lab=zc}
T {Miller} 1400 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 540 0 0 {name=RZ w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 510 0 0 {name=l46 lab=zc}
C {lab_pin.sym} 1780 570 0 0 {name=l47 lab=o1}
T {zero nulling} 1820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 540 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 2180 540 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 2220 510 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 2220 540 0 0 {name=l51 lab=VDD}
T {10 uA for VBN} 2240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=MNN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 80 760 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 120 790 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 120 760 0 0 {name=l55 lab=VSS}
T {NMOS bias diode} 140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 760 0 0 {name=RD1 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 730 0 0 {name=l56 lab=VSW}
C {lab_pin.sym} 520 790 0 0 {name=l57 lab=VSWD}
T {VSWD halfway between VSW and VRH} 560 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 760 0 0 {name=RD2 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 730 0 0 {name=l58 lab=VRH}
C {lab_pin.sym} 940 790 0 0 {name=l59 lab=VSWD}
T {same lag into both window comparators} 980 690 0 0 0.2 0.2 {}
