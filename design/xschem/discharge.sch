v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discharge} 0 -400 0 0 0.3 0.3 {}
T {VDD 1.08 to 1.32 V, about 25 uA at typical, IBIAS 10 uA out of the pin
I_DIS = IBIAS / 330 (30 nA) into IOP and out of ION with DIS and POL high, reversed with POL low,
parked on ndump with DIS low. IOP and ION at 0.35 V (virtual ground of the integrator)
ZC: preamplifier (gain 9, VOP and VON from 0.4 to 0.8 V) and a latch strobed on CLK rising, high when VOP > VON} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=CLK}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=IOP}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=ION}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=VOP}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=VON}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=DIS}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=POL}
C {opin.sym} -300 -100 0 0 {name=p11 lab=ZC}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPBIAS[9:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {ten 1 uA units, pin above 0.45 V} 160 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPSTEP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l5 lab=ncascode}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 520 70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=VDD}
T {one unit, 1 uA} 560 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=RCASCODE w=0.5u l=85u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=l9 lab=ncascode}
C {lab_pin.sym} 900 130 0 1 {name=l10 lab=nstep}
T {0.27 V at 1 uA, holds the
MNCOPY drain near 0.3 V} 960 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNSTEP[32:0] l=32u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l11 lab=nstep}
C {lab_pin.sym} 1280 100 0 0 {name=l12 lab=nstep}
C {lab_pin.sym} 1320 130 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l14 lab=VSS}
T {33 units of 30 nA
moderate inversion, L for matching} 1360 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNSINK l=32u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l15 lab=nsink}
C {lab_pin.sym} 1680 100 0 0 {name=l16 lab=nstep}
C {lab_pin.sym} 1720 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l18 lab=VSS}
T {I_DIS sink, one unit} 1760 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNCOPY l=32u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l19 lab=ncopy_low}
C {lab_pin.sym} 2080 100 0 0 {name=l20 lab=nstep}
C {lab_pin.sym} 2120 130 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l22 lab=VSS}
T {I_DIS for the source side} 2160 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MNCOPYC l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l23 lab=ncopy}
C {lab_pin.sym} 2480 100 0 0 {name=l24 lab=ncascode}
C {lab_pin.sym} 2520 130 0 1 {name=l25 lab=ncopy_low}
C {lab_pin.sym} 2520 100 0 1 {name=l26 lab=VSS}
T {holds MNCOPY at the VDS of MNSINK} 2560 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=MPCOPY l=32u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 130 0 1 {name=l27 lab=ncopy}
C {lab_pin.sym} 2880 100 0 0 {name=l28 lab=ncopy}
C {lab_pin.sym} 2920 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2920 100 0 1 {name=l30 lab=VDD}
T {30 nA diode} 2960 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPSOURCE l=32u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l31 lab=nsource}
C {lab_pin.sym} 80 400 0 0 {name=l32 lab=ncopy}
C {lab_pin.sym} 120 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 120 400 0 1 {name=l34 lab=VDD}
T {I_DIS source, 1:1 with MPCOPY} 160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MSPOSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l35 lab=nsource}
C {lab_pin.sym} 480 400 0 0 {name=l36 lab=di_pos}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=IOP}
C {lab_pin.sym} 520 400 0 1 {name=l38 lab=VSS}
T {minimum switches
keep injected charge small} 560 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MSPOSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l39 lab=ION}
C {lab_pin.sym} 880 400 0 0 {name=l40 lab=di_pos}
C {lab_pin.sym} 920 430 0 1 {name=l41 lab=nsink}
C {lab_pin.sym} 920 400 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MSNEGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l43 lab=nsource}
C {lab_pin.sym} 1280 400 0 0 {name=l44 lab=di_neg}
C {lab_pin.sym} 1320 430 0 1 {name=l45 lab=ION}
C {lab_pin.sym} 1320 400 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MSNEGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l47 lab=IOP}
C {lab_pin.sym} 1680 400 0 0 {name=l48 lab=di_neg}
C {lab_pin.sym} 1720 430 0 1 {name=l49 lab=nsink}
C {lab_pin.sym} 1720 400 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MSDUMPP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l51 lab=nsource}
C {lab_pin.sym} 2080 400 0 0 {name=l52 lab=di_dis_b}
C {lab_pin.sym} 2120 430 0 1 {name=l53 lab=ndump}
C {lab_pin.sym} 2120 400 0 1 {name=l54 lab=VSS}
T {idle I_DIS goes to ndump} 2160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MSDUMPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l55 lab=ndump}
C {lab_pin.sym} 2480 400 0 0 {name=l56 lab=di_dis_b}
C {lab_pin.sym} 2520 430 0 1 {name=l57 lab=nsink}
C {lab_pin.sym} 2520 400 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2900 400 0 0 {name=RDUMPTOP w=0.5u l=96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 370 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2900 430 0 1 {name=l60 lab=ndump}
T {ndump near 0.35 V,
close to the IOP/ION level} 2960 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 700 0 0 {name=RDUMPBOT w=0.5u l=39u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 1 {name=l61 lab=ndump}
C {lab_pin.sym} 100 730 0 1 {name=l62 lab=VSS}
T {3 uA divider} 160 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=MPDIS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l63 lab=di_dis_b}
C {lab_pin.sym} 480 700 0 0 {name=l64 lab=DIS}
C {lab_pin.sym} 520 670 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 520 700 0 1 {name=l66 lab=VDD}
T {switch drive, minimum size} 560 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MNDIS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l67 lab=di_dis_b}
C {lab_pin.sym} 880 700 0 0 {name=l68 lab=DIS}
C {lab_pin.sym} 920 730 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 920 700 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MPPOL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l71 lab=di_pol_b}
C {lab_pin.sym} 1280 700 0 0 {name=l72 lab=POL}
C {lab_pin.sym} 1320 670 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1320 700 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MNPOL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l75 lab=di_pol_b}
C {lab_pin.sym} 1680 700 0 0 {name=l76 lab=POL}
C {lab_pin.sym} 1720 730 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1720 700 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=MPPOSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l79 lab=di_pos_b}
C {lab_pin.sym} 2080 700 0 0 {name=l80 lab=DIS}
C {lab_pin.sym} 2120 670 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2120 700 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 700 0 0 {name=MPPOSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 730 0 1 {name=l83 lab=di_pos_b}
C {lab_pin.sym} 2480 700 0 0 {name=l84 lab=POL}
C {lab_pin.sym} 2520 670 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2520 700 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 700 0 0 {name=MNPOSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 1 {name=l87 lab=di_pos_b}
C {lab_pin.sym} 2880 700 0 0 {name=l88 lab=DIS}
C {lab_pin.sym} 2920 730 0 1 {name=l89 lab=di_pos_mid}
C {lab_pin.sym} 2920 700 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MNPOSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l91 lab=di_pos_mid}
C {lab_pin.sym} 80 1000 0 0 {name=l92 lab=POL}
C {lab_pin.sym} 120 1030 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MPPOS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l95 lab=di_pos}
C {lab_pin.sym} 480 1000 0 0 {name=l96 lab=di_pos_b}
C {lab_pin.sym} 520 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 520 1000 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNPOS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l99 lab=di_pos}
C {lab_pin.sym} 880 1000 0 0 {name=l100 lab=di_pos_b}
C {lab_pin.sym} 920 1030 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MPNEGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 1 {name=l103 lab=di_neg_b}
C {lab_pin.sym} 1280 1000 0 0 {name=l104 lab=DIS}
C {lab_pin.sym} 1320 970 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1320 1000 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MPNEGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 1 {name=l107 lab=di_neg_b}
C {lab_pin.sym} 1680 1000 0 0 {name=l108 lab=di_pol_b}
C {lab_pin.sym} 1720 970 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1720 1000 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNNEGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l111 lab=di_neg_b}
C {lab_pin.sym} 2080 1000 0 0 {name=l112 lab=DIS}
C {lab_pin.sym} 2120 1030 0 1 {name=l113 lab=di_neg_mid}
C {lab_pin.sym} 2120 1000 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MNNEGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l115 lab=di_neg_mid}
C {lab_pin.sym} 2480 1000 0 0 {name=l116 lab=di_pol_b}
C {lab_pin.sym} 2520 1030 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2520 1000 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=MPNEG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1030 0 1 {name=l119 lab=di_neg}
C {lab_pin.sym} 2880 1000 0 0 {name=l120 lab=di_neg_b}
C {lab_pin.sym} 2920 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2920 1000 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1300 0 0 {name=MNNEG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l123 lab=di_neg}
C {lab_pin.sym} 80 1300 0 0 {name=l124 lab=di_neg_b}
C {lab_pin.sym} 120 1330 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 120 1300 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MPTAIL[3:0] l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1330 0 1 {name=l127 lab=ntail}
C {lab_pin.sym} 480 1300 0 0 {name=l128 lab=IBIAS}
C {lab_pin.sym} 520 1270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 520 1300 0 1 {name=l130 lab=VDD}
T {4 uA for the preamplifier} 560 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNTAILREF l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l131 lab=ntail}
C {lab_pin.sym} 880 1300 0 0 {name=l132 lab=ntail}
C {lab_pin.sym} 920 1330 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l134 lab=VSS}
T {wide, tail VDsat below 0.1 V} 960 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MNTAIL l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l135 lab=ncommon}
C {lab_pin.sym} 1280 1300 0 0 {name=l136 lab=ntail}
C {lab_pin.sym} 1320 1330 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1320 1300 0 1 {name=l138 lab=VSS}
T {preamplifier tail, 4 uA} 1360 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1300 0 0 {name=MNPREP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l139 lab=pre_n}
C {lab_pin.sym} 1680 1300 0 0 {name=l140 lab=VOP}
C {lab_pin.sym} 1720 1330 0 1 {name=l141 lab=ncommon}
C {lab_pin.sym} 1720 1300 0 1 {name=l142 lab=VSS}
T {weak inversion, works down to
0.4 V common mode, 18 fF input} 1760 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNPREN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l143 lab=pre_p}
C {lab_pin.sym} 2080 1300 0 0 {name=l144 lab=VON}
C {lab_pin.sym} 2120 1330 0 1 {name=l145 lab=ncommon}
C {lab_pin.sym} 2120 1300 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2500 1300 0 0 {name=RPREP w=0.5u l=50u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1270 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2500 1330 0 1 {name=l148 lab=pre_p}
T {150 k, gain 9 at 2 uA} 2560 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2900 1300 0 0 {name=RPREN w=0.5u l=50u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1270 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 2900 1330 0 1 {name=l150 lab=pre_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MNLATCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l151 lab=sa_tail}
C {lab_pin.sym} 80 1600 0 0 {name=l152 lab=CLK}
C {lab_pin.sym} 120 1630 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 120 1600 0 1 {name=l154 lab=VSS}
T {strobe on CLK rising} 160 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MNLATP l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l155 lab=sa_x}
C {lab_pin.sym} 480 1600 0 0 {name=l156 lab=pre_p}
C {lab_pin.sym} 520 1630 0 1 {name=l157 lab=sa_tail}
C {lab_pin.sym} 520 1600 0 1 {name=l158 lab=VSS}
T {latch input pair, area for
0.6 mV input-referred offset} 560 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNLATN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l159 lab=sa_y}
C {lab_pin.sym} 880 1600 0 0 {name=l160 lab=pre_n}
C {lab_pin.sym} 920 1630 0 1 {name=l161 lab=sa_tail}
C {lab_pin.sym} 920 1600 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MNCROSSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l163 lab=do_set_b}
C {lab_pin.sym} 1280 1600 0 0 {name=l164 lab=do_reset_b}
C {lab_pin.sym} 1320 1630 0 1 {name=l165 lab=sa_x}
C {lab_pin.sym} 1320 1600 0 1 {name=l166 lab=VSS}
T {regeneration} 1360 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=MNCROSSY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l167 lab=do_reset_b}
C {lab_pin.sym} 1680 1600 0 0 {name=l168 lab=do_set_b}
C {lab_pin.sym} 1720 1630 0 1 {name=l169 lab=sa_y}
C {lab_pin.sym} 1720 1600 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MPCROSSX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l171 lab=do_set_b}
C {lab_pin.sym} 2080 1600 0 0 {name=l172 lab=do_reset_b}
C {lab_pin.sym} 2120 1570 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 2120 1600 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=MPCROSSY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 1 {name=l175 lab=do_reset_b}
C {lab_pin.sym} 2480 1600 0 0 {name=l176 lab=do_set_b}
C {lab_pin.sym} 2520 1570 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2520 1600 0 1 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1600 0 0 {name=MPPRECHX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1630 0 1 {name=l179 lab=do_set_b}
C {lab_pin.sym} 2880 1600 0 0 {name=l180 lab=CLK}
C {lab_pin.sym} 2920 1570 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 2920 1600 0 1 {name=l182 lab=VDD}
T {precharge while CLK is low} 2960 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 0 0 {name=MPPRECHY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1930 0 1 {name=l183 lab=do_reset_b}
C {lab_pin.sym} 80 1900 0 0 {name=l184 lab=CLK}
C {lab_pin.sym} 120 1870 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 120 1900 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1900 0 0 {name=MPPRECHSX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1930 0 1 {name=l187 lab=sa_x}
C {lab_pin.sym} 480 1900 0 0 {name=l188 lab=CLK}
C {lab_pin.sym} 520 1870 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 520 1900 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=MPPRECHSY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1930 0 1 {name=l191 lab=sa_y}
C {lab_pin.sym} 880 1900 0 0 {name=l192 lab=CLK}
C {lab_pin.sym} 920 1870 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 920 1900 0 1 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MPSET l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1930 0 1 {name=l195 lab=do_set}
C {lab_pin.sym} 1280 1900 0 0 {name=l196 lab=do_set_b}
C {lab_pin.sym} 1320 1870 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1320 1900 0 1 {name=l198 lab=VDD}
T {equal latch loads
whatever the held state} 1360 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1900 0 0 {name=MNSET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 1 {name=l199 lab=do_set}
C {lab_pin.sym} 1680 1900 0 0 {name=l200 lab=do_set_b}
C {lab_pin.sym} 1720 1930 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1720 1900 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1900 0 0 {name=MPRESET l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1930 0 1 {name=l203 lab=do_reset}
C {lab_pin.sym} 2080 1900 0 0 {name=l204 lab=do_reset_b}
C {lab_pin.sym} 2120 1870 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2120 1900 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1900 0 0 {name=MNRESET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1870 0 1 {name=l207 lab=do_reset}
C {lab_pin.sym} 2480 1900 0 0 {name=l208 lab=do_reset_b}
C {lab_pin.sym} 2520 1930 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2520 1900 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1900 0 0 {name=MPHOLDQA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1930 0 1 {name=l211 lab=do_q_mid}
C {lab_pin.sym} 2880 1900 0 0 {name=l212 lab=do_reset}
C {lab_pin.sym} 2920 1870 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2920 1900 0 1 {name=l214 lab=VDD}
T {holds ZC until the next rising edge} 2960 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2200 0 0 {name=MPHOLDQB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2230 0 1 {name=l215 lab=do_q}
C {lab_pin.sym} 80 2200 0 0 {name=l216 lab=do_q_b}
C {lab_pin.sym} 120 2170 0 1 {name=l217 lab=do_q_mid}
C {lab_pin.sym} 120 2200 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MNHOLDQA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l219 lab=do_q}
C {lab_pin.sym} 480 2200 0 0 {name=l220 lab=do_reset}
C {lab_pin.sym} 520 2230 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 520 2200 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MNHOLDQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l223 lab=do_q}
C {lab_pin.sym} 880 2200 0 0 {name=l224 lab=do_q_b}
C {lab_pin.sym} 920 2230 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 920 2200 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2200 0 0 {name=MPHOLDQBA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2230 0 1 {name=l227 lab=do_q_b_mid}
C {lab_pin.sym} 1280 2200 0 0 {name=l228 lab=do_set}
C {lab_pin.sym} 1320 2170 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1320 2200 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2200 0 0 {name=MPHOLDQBB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2230 0 1 {name=l231 lab=do_q_b}
C {lab_pin.sym} 1680 2200 0 0 {name=l232 lab=do_q}
C {lab_pin.sym} 1720 2170 0 1 {name=l233 lab=do_q_b_mid}
C {lab_pin.sym} 1720 2200 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=MNHOLDQBA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l235 lab=do_q_b}
C {lab_pin.sym} 2080 2200 0 0 {name=l236 lab=do_set}
C {lab_pin.sym} 2120 2230 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 2120 2200 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2200 0 0 {name=MNHOLDQBB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2170 0 1 {name=l239 lab=do_q_b}
C {lab_pin.sym} 2480 2200 0 0 {name=l240 lab=do_q}
C {lab_pin.sym} 2520 2230 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2520 2200 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2200 0 0 {name=MPZC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2230 0 1 {name=l243 lab=ZC}
C {lab_pin.sym} 2880 2200 0 0 {name=l244 lab=do_q_b}
C {lab_pin.sym} 2920 2170 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 2920 2200 0 1 {name=l246 lab=VDD}
T {output buffer} 2960 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2500 0 0 {name=MNZC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2470 0 1 {name=l247 lab=ZC}
C {lab_pin.sym} 80 2500 0 0 {name=l248 lab=do_q_b}
C {lab_pin.sym} 120 2530 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 120 2500 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2500 0 0 {name=MPDUMMY l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2530 0 1 {name=l251 lab=do_dummy}
C {lab_pin.sym} 480 2500 0 0 {name=l252 lab=do_q}
C {lab_pin.sym} 520 2470 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 520 2500 0 1 {name=l254 lab=VDD}
T {balances the latch load} 560 2440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=MNDUMMY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 1 {name=l255 lab=do_dummy}
C {lab_pin.sym} 880 2500 0 0 {name=l256 lab=do_q}
C {lab_pin.sym} 920 2530 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 920 2500 0 1 {name=l258 lab=VSS}
