v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Continuous comparator, two resistor-loaded NMOS stages and a mirror stage
VDD 1.08 to 1.32 V, about 36 uA, input 0.45 to 0.84 V at 1.08 V
gain about 60 before the mirror stage, OUT high when INP > INM} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} 0 -280 0 0 {name=p_0 lab=VDD}
C {iopin.sym} 120 -280 0 0 {name=p_1 lab=VSS}
C {ipin.sym} 240 -280 0 0 {name=p_2 lab=VBN}
C {ipin.sym} 360 -280 0 0 {name=p_3 lab=INP}
C {ipin.sym} 480 -280 0 0 {name=p_4 lab=INM}
C {opin.sym} 600 -280 0 0 {name=p_5 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN0 l=2u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l0 lab=t1}
C {lab_pin.sym} 80 100 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 120 130 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=VSS}
T {tail 16 uA} 140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MN1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l4 lab=a1}
C {lab_pin.sym} 500 100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 540 130 0 0 {name=l6 lab=t1}
C {lab_pin.sym} 540 100 0 0 {name=l7 lab=VSS}
T {pair offset about 1.4 mV} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MN2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l8 lab=a2}
C {lab_pin.sym} 920 100 0 0 {name=l9 lab=INM}
C {lab_pin.sym} 960 130 0 0 {name=l10 lab=t1}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/rppd.sym} 1360 100 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 70 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1360 130 0 0 {name=l13 lab=a1}
T {0.2 V drop, gain 6} 1400 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 100 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1780 130 0 0 {name=l15 lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l16 lab=t2}
C {lab_pin.sym} 2180 100 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 2220 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 2220 100 0 0 {name=l19 lab=VSS}
T {tail 10 uA} 2240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l20 lab=b1}
C {lab_pin.sym} 80 320 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 120 350 0 0 {name=l22 lab=t2}
C {lab_pin.sym} 120 320 0 0 {name=l23 lab=VSS}
T {second stage} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MN5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l24 lab=b2}
C {lab_pin.sym} 500 320 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 540 350 0 0 {name=l26 lab=t2}
C {lab_pin.sym} 540 320 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/rppd.sym} 940 320 0 0 {name=R3 w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 290 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 940 350 0 0 {name=l29 lab=b1}
T {0.35 V drop, gain 10} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 320 0 0 {name=R4 w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 290 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1360 350 0 0 {name=l31 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=MN6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 290 0 0 {name=l32 lab=t3}
C {lab_pin.sym} 1760 320 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 1800 350 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1800 320 0 0 {name=l35 lab=VSS}
T {tail 10 uA} 1820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MN7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 290 0 0 {name=l36 lab=cm}
C {lab_pin.sym} 2180 320 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 2220 350 0 0 {name=l38 lab=t3}
C {lab_pin.sym} 2220 320 0 0 {name=l39 lab=VSS}
T {to single ended} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MN8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l40 lab=x}
C {lab_pin.sym} 80 540 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 120 570 0 0 {name=l42 lab=t3}
C {lab_pin.sym} 120 540 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 540 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l44 lab=cm}
C {lab_pin.sym} 500 540 0 0 {name=l45 lab=cm}
C {lab_pin.sym} 540 510 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 540 540 0 0 {name=l47 lab=VDD}
T {mirror} 560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 540 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l48 lab=x}
C {lab_pin.sym} 920 540 0 0 {name=l49 lab=cm}
C {lab_pin.sym} 960 510 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 540 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 0 {name=l52 lab=y}
C {lab_pin.sym} 1340 540 0 0 {name=l53 lab=x}
C {lab_pin.sym} 1380 510 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1380 540 0 0 {name=l55 lab=VDD}
T {restores the edge} 1400 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 540 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 510 0 0 {name=l56 lab=y}
C {lab_pin.sym} 1760 540 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1800 570 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1800 540 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 540 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l60 lab=OUT}
C {lab_pin.sym} 2180 540 0 0 {name=l61 lab=y}
C {lab_pin.sym} 2220 510 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2220 540 0 0 {name=l63 lab=VDD}
T {drives the latch} 2240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 760 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l64 lab=OUT}
C {lab_pin.sym} 80 760 0 0 {name=l65 lab=y}
C {lab_pin.sym} 120 790 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 120 760 0 0 {name=l67 lab=VSS}
