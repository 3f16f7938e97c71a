v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHOP delay, 0 to 2.2 ns in 16 steps of DLY[3:0]
binary sections, each a bypass or a chain of unit delays
CHOP and CHOPB drive 100 fF each} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -280 0 0 {name=p_0 lab=VDD}
C {iopin.sym} 120 -280 0 0 {name=p_1 lab=VSS}
C {ipin.sym} 240 -280 0 0 {name=p_2 lab=IN}
C {ipin.sym} 360 -280 0 0 {name=p_3 lab=DLY[3:0]}
C {opin.sym} 480 -280 0 0 {name=p_4 lab=CHOP}
C {opin.sym} 600 -280 0 0 {name=p_5 lab=CHOPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l0 lab=dly_b0}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=DLY[0]}
C {lab_pin.sym} 120 70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=VDD}
T {select complement} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MND0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l4 lab=dly_b0}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=DLY[0]}
C {lab_pin.sym} 540 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MPU0_0a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l8 lab=u0_0}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 960 70 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=VDD}
T {unit delay, 2 stages} 980 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MNU0_0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 0 {name=l12 lab=u0_0}
C {lab_pin.sym} 1340 100 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 1380 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MPU0_0b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 130 0 0 {name=l16 lab=v0_0}
C {lab_pin.sym} 1760 100 0 0 {name=l17 lab=u0_0}
C {lab_pin.sym} 1800 70 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1800 100 0 0 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MNU0_0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l20 lab=v0_0}
C {lab_pin.sym} 2180 100 0 0 {name=l21 lab=u0_0}
C {lab_pin.sym} 2220 130 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2220 100 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MTA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l24 lab=IN}
C {lab_pin.sym} 80 320 0 0 {name=l25 lab=dly_b0}
C {lab_pin.sym} 120 350 0 0 {name=l26 lab=mux0}
C {lab_pin.sym} 120 320 0 0 {name=l27 lab=VSS}
T {bypass gate} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MTAP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 0 {name=l28 lab=IN}
C {lab_pin.sym} 500 320 0 0 {name=l29 lab=DLY[0]}
C {lab_pin.sym} 540 290 0 0 {name=l30 lab=mux0}
C {lab_pin.sym} 540 320 0 0 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 320 0 0 {name=MTB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l32 lab=v0_0}
C {lab_pin.sym} 920 320 0 0 {name=l33 lab=DLY[0]}
C {lab_pin.sym} 960 350 0 0 {name=l34 lab=mux0}
C {lab_pin.sym} 960 320 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 320 0 0 {name=MTBP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l36 lab=v0_0}
C {lab_pin.sym} 1340 320 0 0 {name=l37 lab=dly_b0}
C {lab_pin.sym} 1380 290 0 0 {name=l38 lab=mux0}
C {lab_pin.sym} 1380 320 0 0 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 320 0 0 {name=MPR0a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 350 0 0 {name=l40 lab=rb0}
C {lab_pin.sym} 1760 320 0 0 {name=l41 lab=mux0}
C {lab_pin.sym} 1800 290 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1800 320 0 0 {name=l43 lab=VDD}
T {restores the edge} 1820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MNR0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l44 lab=rb0}
C {lab_pin.sym} 2180 320 0 0 {name=l45 lab=mux0}
C {lab_pin.sym} 2220 350 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2220 320 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=MPR0b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l48 lab=sec0}
C {lab_pin.sym} 80 540 0 0 {name=l49 lab=rb0}
C {lab_pin.sym} 120 510 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 120 540 0 0 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MNR0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l52 lab=sec0}
C {lab_pin.sym} 500 540 0 0 {name=l53 lab=rb0}
C {lab_pin.sym} 540 570 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 540 540 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l56 lab=dly_b1}
C {lab_pin.sym} 920 540 0 0 {name=l57 lab=DLY[1]}
C {lab_pin.sym} 960 510 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 510 0 0 {name=l60 lab=dly_b1}
C {lab_pin.sym} 1340 540 0 0 {name=l61 lab=DLY[1]}
C {lab_pin.sym} 1380 570 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1380 540 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 540 0 0 {name=MPU1_0a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l64 lab=u1_0}
C {lab_pin.sym} 1760 540 0 0 {name=l65 lab=sec0}
C {lab_pin.sym} 1800 510 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1800 540 0 0 {name=l67 lab=VDD}
T {unit delay, 2 stages} 1820 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=MNU1_0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 510 0 0 {name=l68 lab=u1_0}
C {lab_pin.sym} 2180 540 0 0 {name=l69 lab=sec0}
C {lab_pin.sym} 2220 570 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2220 540 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=MPU1_0b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 0 {name=l72 lab=v1_0}
C {lab_pin.sym} 80 760 0 0 {name=l73 lab=u1_0}
C {lab_pin.sym} 120 730 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 120 760 0 0 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 760 0 0 {name=MNU1_0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 0 {name=l76 lab=v1_0}
C {lab_pin.sym} 500 760 0 0 {name=l77 lab=u1_0}
C {lab_pin.sym} 540 790 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 540 760 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 760 0 0 {name=MPU1_1a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 790 0 0 {name=l80 lab=u1_1}
C {lab_pin.sym} 920 760 0 0 {name=l81 lab=v1_0}
C {lab_pin.sym} 960 730 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 960 760 0 0 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 760 0 0 {name=MNU1_1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 730 0 0 {name=l84 lab=u1_1}
C {lab_pin.sym} 1340 760 0 0 {name=l85 lab=v1_0}
C {lab_pin.sym} 1380 790 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1380 760 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 760 0 0 {name=MPU1_1b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 790 0 0 {name=l88 lab=v1_1}
C {lab_pin.sym} 1760 760 0 0 {name=l89 lab=u1_1}
C {lab_pin.sym} 1800 730 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1800 760 0 0 {name=l91 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 760 0 0 {name=MNU1_1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 730 0 0 {name=l92 lab=v1_1}
C {lab_pin.sym} 2180 760 0 0 {name=l93 lab=u1_1}
C {lab_pin.sym} 2220 790 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2220 760 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MTA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l96 lab=sec0}
C {lab_pin.sym} 80 980 0 0 {name=l97 lab=dly_b1}
C {lab_pin.sym} 120 1010 0 0 {name=l98 lab=mux1}
C {lab_pin.sym} 120 980 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 980 0 0 {name=MTAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l100 lab=sec0}
C {lab_pin.sym} 500 980 0 0 {name=l101 lab=DLY[1]}
C {lab_pin.sym} 540 950 0 0 {name=l102 lab=mux1}
C {lab_pin.sym} 540 980 0 0 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 980 0 0 {name=MTB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 950 0 0 {name=l104 lab=v1_1}
C {lab_pin.sym} 920 980 0 0 {name=l105 lab=DLY[1]}
C {lab_pin.sym} 960 1010 0 0 {name=l106 lab=mux1}
C {lab_pin.sym} 960 980 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 980 0 0 {name=MTBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 0 {name=l108 lab=v1_1}
C {lab_pin.sym} 1340 980 0 0 {name=l109 lab=dly_b1}
C {lab_pin.sym} 1380 950 0 0 {name=l110 lab=mux1}
C {lab_pin.sym} 1380 980 0 0 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 980 0 0 {name=MPR1a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 0 {name=l112 lab=rb1}
C {lab_pin.sym} 1760 980 0 0 {name=l113 lab=mux1}
C {lab_pin.sym} 1800 950 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1800 980 0 0 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 980 0 0 {name=MNR1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 950 0 0 {name=l116 lab=rb1}
C {lab_pin.sym} 2180 980 0 0 {name=l117 lab=mux1}
C {lab_pin.sym} 2220 1010 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2220 980 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MPR1b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l120 lab=sec1}
C {lab_pin.sym} 80 1200 0 0 {name=l121 lab=rb1}
C {lab_pin.sym} 120 1170 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 120 1200 0 0 {name=l123 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNR1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l124 lab=sec1}
C {lab_pin.sym} 500 1200 0 0 {name=l125 lab=rb1}
C {lab_pin.sym} 540 1230 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1200 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1230 0 0 {name=l128 lab=dly_b2}
C {lab_pin.sym} 920 1200 0 0 {name=l129 lab=DLY[2]}
C {lab_pin.sym} 960 1170 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 960 1200 0 0 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1200 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 0 {name=l132 lab=dly_b2}
C {lab_pin.sym} 1340 1200 0 0 {name=l133 lab=DLY[2]}
C {lab_pin.sym} 1380 1230 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1200 0 0 {name=MPU2_0a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1230 0 0 {name=l136 lab=u2_0}
C {lab_pin.sym} 1760 1200 0 0 {name=l137 lab=sec1}
C {lab_pin.sym} 1800 1170 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1800 1200 0 0 {name=l139 lab=VDD}
T {unit delay, 2 stages} 1820 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MNU2_0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l140 lab=u2_0}
C {lab_pin.sym} 2180 1200 0 0 {name=l141 lab=sec1}
C {lab_pin.sym} 2220 1230 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2220 1200 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1420 0 0 {name=MPU2_0b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1450 0 0 {name=l144 lab=v2_0}
C {lab_pin.sym} 80 1420 0 0 {name=l145 lab=u2_0}
C {lab_pin.sym} 120 1390 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 120 1420 0 0 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1420 0 0 {name=MNU2_0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1390 0 0 {name=l148 lab=v2_0}
C {lab_pin.sym} 500 1420 0 0 {name=l149 lab=u2_0}
C {lab_pin.sym} 540 1450 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 540 1420 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1420 0 0 {name=MPU2_1a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1450 0 0 {name=l152 lab=u2_1}
C {lab_pin.sym} 920 1420 0 0 {name=l153 lab=v2_0}
C {lab_pin.sym} 960 1390 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 960 1420 0 0 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1420 0 0 {name=MNU2_1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1390 0 0 {name=l156 lab=u2_1}
C {lab_pin.sym} 1340 1420 0 0 {name=l157 lab=v2_0}
C {lab_pin.sym} 1380 1450 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1380 1420 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1420 0 0 {name=MPU2_1b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1450 0 0 {name=l160 lab=v2_1}
C {lab_pin.sym} 1760 1420 0 0 {name=l161 lab=u2_1}
C {lab_pin.sym} 1800 1390 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1800 1420 0 0 {name=l163 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1420 0 0 {name=MNU2_1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1390 0 0 {name=l164 lab=v2_1}
C {lab_pin.sym} 2180 1420 0 0 {name=l165 lab=u2_1}
C {lab_pin.sym} 2220 1450 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 2220 1420 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1640 0 0 {name=MPU2_2a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=l168 lab=u2_2}
C {lab_pin.sym} 80 1640 0 0 {name=l169 lab=v2_1}
C {lab_pin.sym} 120 1610 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 120 1640 0 0 {name=l171 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1640 0 0 {name=MNU2_2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1610 0 0 {name=l172 lab=u2_2}
C {lab_pin.sym} 500 1640 0 0 {name=l173 lab=v2_1}
C {lab_pin.sym} 540 1670 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 540 1640 0 0 {name=l175 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1640 0 0 {name=MPU2_2b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1670 0 0 {name=l176 lab=v2_2}
C {lab_pin.sym} 920 1640 0 0 {name=l177 lab=u2_2}
C {lab_pin.sym} 960 1610 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 960 1640 0 0 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1640 0 0 {name=MNU2_2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1610 0 0 {name=l180 lab=v2_2}
C {lab_pin.sym} 1340 1640 0 0 {name=l181 lab=u2_2}
C {lab_pin.sym} 1380 1670 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1380 1640 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1640 0 0 {name=MPU2_3a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 0 {name=l184 lab=u2_3}
C {lab_pin.sym} 1760 1640 0 0 {name=l185 lab=v2_2}
C {lab_pin.sym} 1800 1610 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 1800 1640 0 0 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1640 0 0 {name=MNU2_3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1610 0 0 {name=l188 lab=u2_3}
C {lab_pin.sym} 2180 1640 0 0 {name=l189 lab=v2_2}
C {lab_pin.sym} 2220 1670 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 2220 1640 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1860 0 0 {name=MPU2_3b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1890 0 0 {name=l192 lab=v2_3}
C {lab_pin.sym} 80 1860 0 0 {name=l193 lab=u2_3}
C {lab_pin.sym} 120 1830 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 120 1860 0 0 {name=l195 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1860 0 0 {name=MNU2_3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1830 0 0 {name=l196 lab=v2_3}
C {lab_pin.sym} 500 1860 0 0 {name=l197 lab=u2_3}
C {lab_pin.sym} 540 1890 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 540 1860 0 0 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1860 0 0 {name=MTA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1830 0 0 {name=l200 lab=sec1}
C {lab_pin.sym} 920 1860 0 0 {name=l201 lab=dly_b2}
C {lab_pin.sym} 960 1890 0 0 {name=l202 lab=mux2}
C {lab_pin.sym} 960 1860 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1860 0 0 {name=MTAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1890 0 0 {name=l204 lab=sec1}
C {lab_pin.sym} 1340 1860 0 0 {name=l205 lab=DLY[2]}
C {lab_pin.sym} 1380 1830 0 0 {name=l206 lab=mux2}
C {lab_pin.sym} 1380 1860 0 0 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1860 0 0 {name=MTB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1830 0 0 {name=l208 lab=v2_3}
C {lab_pin.sym} 1760 1860 0 0 {name=l209 lab=DLY[2]}
C {lab_pin.sym} 1800 1890 0 0 {name=l210 lab=mux2}
C {lab_pin.sym} 1800 1860 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1860 0 0 {name=MTBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1890 0 0 {name=l212 lab=v2_3}
C {lab_pin.sym} 2180 1860 0 0 {name=l213 lab=dly_b2}
C {lab_pin.sym} 2220 1830 0 0 {name=l214 lab=mux2}
C {lab_pin.sym} 2220 1860 0 0 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2080 0 0 {name=MPR2a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2110 0 0 {name=l216 lab=rb2}
C {lab_pin.sym} 80 2080 0 0 {name=l217 lab=mux2}
C {lab_pin.sym} 120 2050 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 120 2080 0 0 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=MNR2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l220 lab=rb2}
C {lab_pin.sym} 500 2080 0 0 {name=l221 lab=mux2}
C {lab_pin.sym} 540 2110 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 540 2080 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2080 0 0 {name=MPR2b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2110 0 0 {name=l224 lab=sec2}
C {lab_pin.sym} 920 2080 0 0 {name=l225 lab=rb2}
C {lab_pin.sym} 960 2050 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 960 2080 0 0 {name=l227 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2080 0 0 {name=MNR2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2050 0 0 {name=l228 lab=sec2}
C {lab_pin.sym} 1340 2080 0 0 {name=l229 lab=rb2}
C {lab_pin.sym} 1380 2110 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 1380 2080 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2080 0 0 {name=MPD3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2110 0 0 {name=l232 lab=dly_b3}
C {lab_pin.sym} 1760 2080 0 0 {name=l233 lab=DLY[3]}
C {lab_pin.sym} 1800 2050 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 1800 2080 0 0 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2080 0 0 {name=MND3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2050 0 0 {name=l236 lab=dly_b3}
C {lab_pin.sym} 2180 2080 0 0 {name=l237 lab=DLY[3]}
C {lab_pin.sym} 2220 2110 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 2220 2080 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2300 0 0 {name=MPU3_0a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2330 0 0 {name=l240 lab=u3_0}
C {lab_pin.sym} 80 2300 0 0 {name=l241 lab=sec2}
C {lab_pin.sym} 120 2270 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} 120 2300 0 0 {name=l243 lab=VDD}
T {unit delay, 2 stages} 140 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2300 0 0 {name=MNU3_0a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2270 0 0 {name=l244 lab=u3_0}
C {lab_pin.sym} 500 2300 0 0 {name=l245 lab=sec2}
C {lab_pin.sym} 540 2330 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 540 2300 0 0 {name=l247 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2300 0 0 {name=MPU3_0b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2330 0 0 {name=l248 lab=v3_0}
C {lab_pin.sym} 920 2300 0 0 {name=l249 lab=u3_0}
C {lab_pin.sym} 960 2270 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 960 2300 0 0 {name=l251 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2300 0 0 {name=MNU3_0b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2270 0 0 {name=l252 lab=v3_0}
C {lab_pin.sym} 1340 2300 0 0 {name=l253 lab=u3_0}
C {lab_pin.sym} 1380 2330 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 1380 2300 0 0 {name=l255 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2300 0 0 {name=MPU3_1a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2330 0 0 {name=l256 lab=u3_1}
C {lab_pin.sym} 1760 2300 0 0 {name=l257 lab=v3_0}
C {lab_pin.sym} 1800 2270 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 1800 2300 0 0 {name=l259 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2300 0 0 {name=MNU3_1a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=l260 lab=u3_1}
C {lab_pin.sym} 2180 2300 0 0 {name=l261 lab=v3_0}
C {lab_pin.sym} 2220 2330 0 0 {name=l262 lab=VSS}
C {lab_pin.sym} 2220 2300 0 0 {name=l263 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2520 0 0 {name=MPU3_1b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2550 0 0 {name=l264 lab=v3_1}
C {lab_pin.sym} 80 2520 0 0 {name=l265 lab=u3_1}
C {lab_pin.sym} 120 2490 0 0 {name=l266 lab=VDD}
C {lab_pin.sym} 120 2520 0 0 {name=l267 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2520 0 0 {name=MNU3_1b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 0 {name=l268 lab=v3_1}
C {lab_pin.sym} 500 2520 0 0 {name=l269 lab=u3_1}
C {lab_pin.sym} 540 2550 0 0 {name=l270 lab=VSS}
C {lab_pin.sym} 540 2520 0 0 {name=l271 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2520 0 0 {name=MPU3_2a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2550 0 0 {name=l272 lab=u3_2}
C {lab_pin.sym} 920 2520 0 0 {name=l273 lab=v3_1}
C {lab_pin.sym} 960 2490 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} 960 2520 0 0 {name=l275 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2520 0 0 {name=MNU3_2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2490 0 0 {name=l276 lab=u3_2}
C {lab_pin.sym} 1340 2520 0 0 {name=l277 lab=v3_1}
C {lab_pin.sym} 1380 2550 0 0 {name=l278 lab=VSS}
C {lab_pin.sym} 1380 2520 0 0 {name=l279 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2520 0 0 {name=MPU3_2b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2550 0 0 {name=l280 lab=v3_2}
C {lab_pin.sym} 1760 2520 0 0 {name=l281 lab=u3_2}
C {lab_pin.sym} 1800 2490 0 0 {name=l282 lab=VDD}
C {lab_pin.sym} 1800 2520 0 0 {name=l283 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2520 0 0 {name=MNU3_2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2490 0 0 {name=l284 lab=v3_2}
C {lab_pin.sym} 2180 2520 0 0 {name=l285 lab=u3_2}
C {lab_pin.sym} 2220 2550 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 2220 2520 0 0 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2740 0 0 {name=MPU3_3a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2770 0 0 {name=l288 lab=u3_3}
C {lab_pin.sym} 80 2740 0 0 {name=l289 lab=v3_2}
C {lab_pin.sym} 120 2710 0 0 {name=l290 lab=VDD}
C {lab_pin.sym} 120 2740 0 0 {name=l291 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2740 0 0 {name=MNU3_3a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2710 0 0 {name=l292 lab=u3_3}
C {lab_pin.sym} 500 2740 0 0 {name=l293 lab=v3_2}
C {lab_pin.sym} 540 2770 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 540 2740 0 0 {name=l295 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2740 0 0 {name=MPU3_3b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2770 0 0 {name=l296 lab=v3_3}
C {lab_pin.sym} 920 2740 0 0 {name=l297 lab=u3_3}
C {lab_pin.sym} 960 2710 0 0 {name=l298 lab=VDD}
C {lab_pin.sym} 960 2740 0 0 {name=l299 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2740 0 0 {name=MNU3_3b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2710 0 0 {name=l300 lab=v3_3}
C {lab_pin.sym} 1340 2740 0 0 {name=l301 lab=u3_3}
C {lab_pin.sym} 1380 2770 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 1380 2740 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2740 0 0 {name=MPU3_4a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 0 {name=l304 lab=u3_4}
C {lab_pin.sym} 1760 2740 0 0 {name=l305 lab=v3_3}
C {lab_pin.sym} 1800 2710 0 0 {name=l306 lab=VDD}
C {lab_pin.sym} 1800 2740 0 0 {name=l307 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2740 0 0 {name=MNU3_4a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2710 0 0 {name=l308 lab=u3_4}
C {lab_pin.sym} 2180 2740 0 0 {name=l309 lab=v3_3}
C {lab_pin.sym} 2220 2770 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 2220 2740 0 0 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2960 0 0 {name=MPU3_4b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2990 0 0 {name=l312 lab=v3_4}
C {lab_pin.sym} 80 2960 0 0 {name=l313 lab=u3_4}
C {lab_pin.sym} 120 2930 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 120 2960 0 0 {name=l315 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2960 0 0 {name=MNU3_4b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2930 0 0 {name=l316 lab=v3_4}
C {lab_pin.sym} 500 2960 0 0 {name=l317 lab=u3_4}
C {lab_pin.sym} 540 2990 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 540 2960 0 0 {name=l319 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2960 0 0 {name=MPU3_5a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2990 0 0 {name=l320 lab=u3_5}
C {lab_pin.sym} 920 2960 0 0 {name=l321 lab=v3_4}
C {lab_pin.sym} 960 2930 0 0 {name=l322 lab=VDD}
C {lab_pin.sym} 960 2960 0 0 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2960 0 0 {name=MNU3_5a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2930 0 0 {name=l324 lab=u3_5}
C {lab_pin.sym} 1340 2960 0 0 {name=l325 lab=v3_4}
C {lab_pin.sym} 1380 2990 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 1380 2960 0 0 {name=l327 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2960 0 0 {name=MPU3_5b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 2990 0 0 {name=l328 lab=v3_5}
C {lab_pin.sym} 1760 2960 0 0 {name=l329 lab=u3_5}
C {lab_pin.sym} 1800 2930 0 0 {name=l330 lab=VDD}
C {lab_pin.sym} 1800 2960 0 0 {name=l331 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2960 0 0 {name=MNU3_5b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2930 0 0 {name=l332 lab=v3_5}
C {lab_pin.sym} 2180 2960 0 0 {name=l333 lab=u3_5}
C {lab_pin.sym} 2220 2990 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 2220 2960 0 0 {name=l335 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3180 0 0 {name=MPU3_6a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3210 0 0 {name=l336 lab=u3_6}
C {lab_pin.sym} 80 3180 0 0 {name=l337 lab=v3_5}
C {lab_pin.sym} 120 3150 0 0 {name=l338 lab=VDD}
C {lab_pin.sym} 120 3180 0 0 {name=l339 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3180 0 0 {name=MNU3_6a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3150 0 0 {name=l340 lab=u3_6}
C {lab_pin.sym} 500 3180 0 0 {name=l341 lab=v3_5}
C {lab_pin.sym} 540 3210 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 540 3180 0 0 {name=l343 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3180 0 0 {name=MPU3_6b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3210 0 0 {name=l344 lab=v3_6}
C {lab_pin.sym} 920 3180 0 0 {name=l345 lab=u3_6}
C {lab_pin.sym} 960 3150 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 960 3180 0 0 {name=l347 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3180 0 0 {name=MNU3_6b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3150 0 0 {name=l348 lab=v3_6}
C {lab_pin.sym} 1340 3180 0 0 {name=l349 lab=u3_6}
C {lab_pin.sym} 1380 3210 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} 1380 3180 0 0 {name=l351 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3180 0 0 {name=MPU3_7a l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3210 0 0 {name=l352 lab=u3_7}
C {lab_pin.sym} 1760 3180 0 0 {name=l353 lab=v3_6}
C {lab_pin.sym} 1800 3150 0 0 {name=l354 lab=VDD}
C {lab_pin.sym} 1800 3180 0 0 {name=l355 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3180 0 0 {name=MNU3_7a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3150 0 0 {name=l356 lab=u3_7}
C {lab_pin.sym} 2180 3180 0 0 {name=l357 lab=v3_6}
C {lab_pin.sym} 2220 3210 0 0 {name=l358 lab=VSS}
C {lab_pin.sym} 2220 3180 0 0 {name=l359 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3400 0 0 {name=MPU3_7b l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3430 0 0 {name=l360 lab=v3_7}
C {lab_pin.sym} 80 3400 0 0 {name=l361 lab=u3_7}
C {lab_pin.sym} 120 3370 0 0 {name=l362 lab=VDD}
C {lab_pin.sym} 120 3400 0 0 {name=l363 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3400 0 0 {name=MNU3_7b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 0 {name=l364 lab=v3_7}
C {lab_pin.sym} 500 3400 0 0 {name=l365 lab=u3_7}
C {lab_pin.sym} 540 3430 0 0 {name=l366 lab=VSS}
C {lab_pin.sym} 540 3400 0 0 {name=l367 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3400 0 0 {name=MTA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3370 0 0 {name=l368 lab=sec2}
C {lab_pin.sym} 920 3400 0 0 {name=l369 lab=dly_b3}
C {lab_pin.sym} 960 3430 0 0 {name=l370 lab=mux3}
C {lab_pin.sym} 960 3400 0 0 {name=l371 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3400 0 0 {name=MTAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3430 0 0 {name=l372 lab=sec2}
C {lab_pin.sym} 1340 3400 0 0 {name=l373 lab=DLY[3]}
C {lab_pin.sym} 1380 3370 0 0 {name=l374 lab=mux3}
C {lab_pin.sym} 1380 3400 0 0 {name=l375 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3400 0 0 {name=MTB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 3370 0 0 {name=l376 lab=v3_7}
C {lab_pin.sym} 1760 3400 0 0 {name=l377 lab=DLY[3]}
C {lab_pin.sym} 1800 3430 0 0 {name=l378 lab=mux3}
C {lab_pin.sym} 1800 3400 0 0 {name=l379 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3400 0 0 {name=MTBP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3430 0 0 {name=l380 lab=v3_7}
C {lab_pin.sym} 2180 3400 0 0 {name=l381 lab=dly_b3}
C {lab_pin.sym} 2220 3370 0 0 {name=l382 lab=mux3}
C {lab_pin.sym} 2220 3400 0 0 {name=l383 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3620 0 0 {name=MPR3a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3650 0 0 {name=l384 lab=rb3}
C {lab_pin.sym} 80 3620 0 0 {name=l385 lab=mux3}
C {lab_pin.sym} 120 3590 0 0 {name=l386 lab=VDD}
C {lab_pin.sym} 120 3620 0 0 {name=l387 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3620 0 0 {name=MNR3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3590 0 0 {name=l388 lab=rb3}
C {lab_pin.sym} 500 3620 0 0 {name=l389 lab=mux3}
C {lab_pin.sym} 540 3650 0 0 {name=l390 lab=VSS}
C {lab_pin.sym} 540 3620 0 0 {name=l391 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3620 0 0 {name=MPR3b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3650 0 0 {name=l392 lab=sec3}
C {lab_pin.sym} 920 3620 0 0 {name=l393 lab=rb3}
C {lab_pin.sym} 960 3590 0 0 {name=l394 lab=VDD}
C {lab_pin.sym} 960 3620 0 0 {name=l395 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3620 0 0 {name=MNR3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3590 0 0 {name=l396 lab=sec3}
C {lab_pin.sym} 1340 3620 0 0 {name=l397 lab=rb3}
C {lab_pin.sym} 1380 3650 0 0 {name=l398 lab=VSS}
C {lab_pin.sym} 1380 3620 0 0 {name=l399 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3620 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3650 0 0 {name=l400 lab=ob}
C {lab_pin.sym} 1760 3620 0 0 {name=l401 lab=sec3}
C {lab_pin.sym} 1800 3590 0 0 {name=l402 lab=VDD}
C {lab_pin.sym} 1800 3620 0 0 {name=l403 lab=VDD}
T {output buffers, 100 fF each} 1820 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3620 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3590 0 0 {name=l404 lab=ob}
C {lab_pin.sym} 2180 3620 0 0 {name=l405 lab=sec3}
C {lab_pin.sym} 2220 3650 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 2220 3620 0 0 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3840 0 0 {name=MPO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3870 0 0 {name=l408 lab=CHOP}
C {lab_pin.sym} 80 3840 0 0 {name=l409 lab=ob}
C {lab_pin.sym} 120 3810 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 120 3840 0 0 {name=l411 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3840 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3810 0 0 {name=l412 lab=CHOP}
C {lab_pin.sym} 500 3840 0 0 {name=l413 lab=ob}
C {lab_pin.sym} 540 3870 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 540 3840 0 0 {name=l415 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3840 0 0 {name=MPO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3870 0 0 {name=l416 lab=oc1}
C {lab_pin.sym} 920 3840 0 0 {name=l417 lab=sec3}
C {lab_pin.sym} 960 3810 0 0 {name=l418 lab=VDD}
C {lab_pin.sym} 960 3840 0 0 {name=l419 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3840 0 0 {name=MNO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3810 0 0 {name=l420 lab=oc1}
C {lab_pin.sym} 1340 3840 0 0 {name=l421 lab=sec3}
C {lab_pin.sym} 1380 3870 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 1380 3840 0 0 {name=l423 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 3840 0 0 {name=MPO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 3870 0 0 {name=l424 lab=oc2}
C {lab_pin.sym} 1760 3840 0 0 {name=l425 lab=oc1}
C {lab_pin.sym} 1800 3810 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 1800 3840 0 0 {name=l427 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3840 0 0 {name=MNO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3810 0 0 {name=l428 lab=oc2}
C {lab_pin.sym} 2180 3840 0 0 {name=l429 lab=oc1}
C {lab_pin.sym} 2220 3870 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 2220 3840 0 0 {name=l431 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4060 0 0 {name=MPO5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4090 0 0 {name=l432 lab=CHOPB}
C {lab_pin.sym} 80 4060 0 0 {name=l433 lab=oc2}
C {lab_pin.sym} 120 4030 0 0 {name=l434 lab=VDD}
C {lab_pin.sym} 120 4060 0 0 {name=l435 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4060 0 0 {name=MNO5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4030 0 0 {name=l436 lab=CHOPB}
C {lab_pin.sym} 500 4060 0 0 {name=l437 lab=oc2}
C {lab_pin.sym} 540 4090 0 0 {name=l438 lab=VSS}
C {lab_pin.sym} 540 4060 0 0 {name=l439 lab=VSS}
