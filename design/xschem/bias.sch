v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -400 0 0 0.3 0.3 {}
T {VDD 1.08 to 1.32 V, IREF 10 uA from the bench, five outputs sinking 10 uA each (0.05 mA in all)
Outputs hold with the pin from 0.3 V to VDD. The mirror is fed from IREF and is not
self-biased, so it needs no start-up circuit.} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=IREF}
C {opin.sym} -300 -310 0 0 {name=p4 lab=IB_OSC}
C {opin.sym} -300 -280 0 0 {name=p5 lab=IB_AMP}
C {opin.sym} -300 -250 0 0 {name=p6 lab=IB_GM}
C {opin.sym} -300 -220 0 0 {name=p7 lab=IB_INT}
C {opin.sym} -300 -190 0 0 {name=p8 lab=IB_DIS}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RCAS w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=nmirror}
T {0.21 V at 10 uA
lifts the cascode gates} 160 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MNCREF l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l3 lab=nmirror}
C {lab_pin.sym} 480 100 0 0 {name=l4 lab=IREF}
C {lab_pin.sym} 520 130 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 520 100 0 1 {name=l6 lab=VSS}
T {cascode, as outputs} 560 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNREF l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l7 lab=nref}
C {lab_pin.sym} 880 100 0 0 {name=l8 lab=nmirror}
C {lab_pin.sym} 920 130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l10 lab=VSS}
T {mirror unit, VDsat 0.1 V
0.7 mV sigma(VT)} 960 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNCOSC l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l11 lab=IB_OSC}
C {lab_pin.sym} 1280 100 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} 1320 130 0 1 {name=l13 lab=nosc}
C {lab_pin.sym} 1320 100 0 1 {name=l14 lab=VSS}
T {cascode, output resistance} 1360 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MNOSC l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=nosc}
C {lab_pin.sym} 80 400 0 0 {name=l16 lab=nmirror}
C {lab_pin.sym} 120 430 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l18 lab=VSS}
T {1:1 with MNREF} 160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNCAMP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l19 lab=IB_AMP}
C {lab_pin.sym} 480 400 0 0 {name=l20 lab=IREF}
C {lab_pin.sym} 520 430 0 1 {name=l21 lab=namp}
C {lab_pin.sym} 520 400 0 1 {name=l22 lab=VSS}
T {cascode, output resistance} 560 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNAMP l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l23 lab=namp}
C {lab_pin.sym} 880 400 0 0 {name=l24 lab=nmirror}
C {lab_pin.sym} 920 430 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l26 lab=VSS}
T {1:1 with MNREF} 960 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNCGM l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l27 lab=IB_GM}
C {lab_pin.sym} 1280 400 0 0 {name=l28 lab=IREF}
C {lab_pin.sym} 1320 430 0 1 {name=l29 lab=ngm}
C {lab_pin.sym} 1320 400 0 1 {name=l30 lab=VSS}
T {cascode, output resistance} 1360 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MNGM l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l31 lab=ngm}
C {lab_pin.sym} 80 700 0 0 {name=l32 lab=nmirror}
C {lab_pin.sym} 120 730 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 120 700 0 1 {name=l34 lab=VSS}
T {1:1 with MNREF} 160 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MNCINT l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l35 lab=IB_INT}
C {lab_pin.sym} 480 700 0 0 {name=l36 lab=IREF}
C {lab_pin.sym} 520 730 0 1 {name=l37 lab=nint}
C {lab_pin.sym} 520 700 0 1 {name=l38 lab=VSS}
T {cascode, output resistance} 560 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MNINT l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l39 lab=nint}
C {lab_pin.sym} 880 700 0 0 {name=l40 lab=nmirror}
C {lab_pin.sym} 920 730 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l42 lab=VSS}
T {1:1 with MNREF} 960 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MNCDIS l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l43 lab=IB_DIS}
C {lab_pin.sym} 1280 700 0 0 {name=l44 lab=IREF}
C {lab_pin.sym} 1320 730 0 1 {name=l45 lab=ndis}
C {lab_pin.sym} 1320 700 0 1 {name=l46 lab=VSS}
T {cascode, output resistance} 1360 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MNDIS l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l47 lab=ndis}
C {lab_pin.sym} 80 1000 0 0 {name=l48 lab=nmirror}
C {lab_pin.sym} 120 1030 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l50 lab=VSS}
T {1:1 with MNREF} 160 940 0 0 0.25 0.25 {}
