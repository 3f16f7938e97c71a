v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch of the ramp direction, NOR pair
Q high: VSW falls
S and R from the comparators, active high} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -280 0 0 {name=p_0 lab=VDD}
C {iopin.sym} 120 -280 0 0 {name=p_1 lab=VSS}
C {ipin.sym} 240 -280 0 0 {name=p_2 lab=S}
C {ipin.sym} 360 -280 0 0 {name=p_3 lab=R}
C {opin.sym} 480 -280 0 0 {name=p_4 lab=Q}
C {opin.sym} 600 -280 0 0 {name=p_5 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPA_qi l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l0 lab=m_qi}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=R}
C {lab_pin.sym} 120 70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=VDD}
T {NOR2} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MPB_qi l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l4 lab=qi}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=qbi}
C {lab_pin.sym} 540 70 0 0 {name=l6 lab=m_qi}
C {lab_pin.sym} 540 100 0 0 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MNA_qi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l8 lab=qi}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=R}
C {lab_pin.sym} 960 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MNB_qi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 0 {name=l12 lab=qi}
C {lab_pin.sym} 1340 100 0 0 {name=l13 lab=qbi}
C {lab_pin.sym} 1380 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MPA_qbi l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 130 0 0 {name=l16 lab=m_qbi}
C {lab_pin.sym} 1760 100 0 0 {name=l17 lab=S}
C {lab_pin.sym} 1800 70 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1800 100 0 0 {name=l19 lab=VDD}
T {NOR2} 1820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MPB_qbi l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l20 lab=qbi}
C {lab_pin.sym} 2180 100 0 0 {name=l21 lab=qi}
C {lab_pin.sym} 2220 70 0 0 {name=l22 lab=m_qbi}
C {lab_pin.sym} 2220 100 0 0 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MNA_qbi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l24 lab=qbi}
C {lab_pin.sym} 80 320 0 0 {name=l25 lab=S}
C {lab_pin.sym} 120 350 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 120 320 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MNB_qbi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l28 lab=qbi}
C {lab_pin.sym} 500 320 0 0 {name=l29 lab=qi}
C {lab_pin.sym} 540 350 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 320 0 0 {name=MPQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 350 0 0 {name=l32 lab=qn}
C {lab_pin.sym} 920 320 0 0 {name=l33 lab=qi}
C {lab_pin.sym} 960 290 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 960 320 0 0 {name=l35 lab=VDD}
T {buffer} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 320 0 0 {name=MNQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 0 {name=l36 lab=qn}
C {lab_pin.sym} 1340 320 0 0 {name=l37 lab=qi}
C {lab_pin.sym} 1380 350 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1380 320 0 0 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 320 0 0 {name=MPQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 350 0 0 {name=l40 lab=Q}
C {lab_pin.sym} 1760 320 0 0 {name=l41 lab=qn}
C {lab_pin.sym} 1800 290 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1800 320 0 0 {name=l43 lab=VDD}
T {drives four switch gates} 1820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MNQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l44 lab=Q}
C {lab_pin.sym} 2180 320 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 2220 350 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2220 320 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l48 lab=qbn}
C {lab_pin.sym} 80 540 0 0 {name=l49 lab=qbi}
C {lab_pin.sym} 120 510 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 120 540 0 0 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l52 lab=qbn}
C {lab_pin.sym} 500 540 0 0 {name=l53 lab=qbi}
C {lab_pin.sym} 540 570 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 540 540 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 920 540 0 0 {name=l57 lab=qbn}
C {lab_pin.sym} 960 510 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 510 0 0 {name=l60 lab=QB}
C {lab_pin.sym} 1340 540 0 0 {name=l61 lab=qbn}
C {lab_pin.sym} 1380 570 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 540 0 0 {name=l63 lab=VSS}
