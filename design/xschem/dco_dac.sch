v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO current DAC, 6 unary + 4 binary bits
VDD 1.08 to 1.32 V, IBIAS 10 uA out of the pin
OUT sinks I0 + CODE x I_LSB, I_LSB = 10 uA / (16 x 20)
OUT must sit at 0.35 V or more} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -320 0 0 {name=p_0 lab=VDD}
C {iopin.sym} 120 -320 0 0 {name=p_1 lab=VSS}
C {iopin.sym} 240 -320 0 0 {name=p_2 lab=IBIAS}
C {ipin.sym} 360 -320 0 0 {name=p_3 lab=THERM[62:0]}
C {ipin.sym} 480 -320 0 0 {name=p_4 lab=BIN[3:0]}
C {iopin.sym} 600 -320 0 0 {name=p_5 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l0 lab=IBIAS}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 120 70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=VDD}
T {bias diode, 10 uA} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MPR l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 540 70 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 540 100 0 0 {name=l7 lab=VDD}
T {10 uA into the reference} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MR[19:0] l=80u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=ref}
C {lab_pin.sym} 960 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=VSS}
T {reference, one unit each} 980 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MU[62:0] l=80u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 0 {name=l12 lab=unit[62:0]}
C {lab_pin.sym} 1340 100 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 1380 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l15 lab=VSS}
T {unit 16 LSB, sigma(I)/I 0.2%} 1400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 100 0 0 {name=MS[62:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 1760 100 0 0 {name=l17 lab=THERM[62:0]}
C {lab_pin.sym} 1800 130 0 0 {name=l18 lab=unit[62:0]}
C {lab_pin.sym} 1800 100 0 0 {name=l19 lab=VSS}
T {switch, few mV drop} 1820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MZ[27:0] l=80u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l20 lab=zero[27:0]}
C {lab_pin.sym} 2180 100 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 2220 130 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2220 100 0 0 {name=l23 lab=VSS}
T {I0 units} 2240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MSZ[27:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l24 lab=OUT}
C {lab_pin.sym} 80 320 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 120 350 0 0 {name=l26 lab=zero[27:0]}
C {lab_pin.sym} 120 320 0 0 {name=l27 lab=VSS}
T {always on, like MS} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MB3 l=80u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l28 lab=lsb3}
C {lab_pin.sym} 500 320 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 540 350 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l31 lab=VSS}
T {8 fingers of a unit} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=MSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l32 lab=OUT}
C {lab_pin.sym} 920 320 0 0 {name=l33 lab=BIN[3]}
C {lab_pin.sym} 960 350 0 0 {name=l34 lab=lsb3}
C {lab_pin.sym} 960 320 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 320 0 0 {name=MB2 l=80u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 0 {name=l36 lab=lsb2}
C {lab_pin.sym} 1340 320 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 1380 350 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1380 320 0 0 {name=l39 lab=VSS}
T {4 fingers of a unit} 1400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l40 lab=OUT}
C {lab_pin.sym} 1760 320 0 0 {name=l41 lab=BIN[2]}
C {lab_pin.sym} 1800 350 0 0 {name=l42 lab=lsb2}
C {lab_pin.sym} 1800 320 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MB1 l=80u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l44 lab=lsb1}
C {lab_pin.sym} 2180 320 0 0 {name=l45 lab=ref}
C {lab_pin.sym} 2220 350 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2220 320 0 0 {name=l47 lab=VSS}
T {2 fingers of a unit} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l48 lab=OUT}
C {lab_pin.sym} 80 540 0 0 {name=l49 lab=BIN[1]}
C {lab_pin.sym} 120 570 0 0 {name=l50 lab=lsb1}
C {lab_pin.sym} 120 540 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MB0 l=80u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l52 lab=lsb0}
C {lab_pin.sym} 500 540 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 540 570 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 540 540 0 0 {name=l55 lab=VSS}
T {1 fingers of a unit} 560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 540 0 0 {name=MSB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 510 0 0 {name=l56 lab=OUT}
C {lab_pin.sym} 920 540 0 0 {name=l57 lab=BIN[0]}
C {lab_pin.sym} 960 570 0 0 {name=l58 lab=lsb0}
C {lab_pin.sym} 960 540 0 0 {name=l59 lab=VSS}
