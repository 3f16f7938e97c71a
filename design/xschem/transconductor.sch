v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 240 -400 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=VA}
C {ipin.sym} 480 -400 0 0 {name=p5 lab=CHOP}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=CHOPB}
C {ipin.sym} 720 -400 0 0 {name=p7 lab=EN}
C {opin.sym} 840 -400 0 0 {name=p8 lab=IOP}
C {opin.sym} 960 -400 0 0 {name=p9 lab=ION}
T {Transconductor with commutator} 0 -520 0 0 0.4 0.4 {}
T {VDD 1.08 to 1.32 V, 80 uA at typical} 0 -560 0 0 0.4 0.4 {}
T {Gm 0.52 mS differential at 2.89 MHz (0.41 to 0.65 mS over corners), high-pass corner 1.4 to 2.7 kHz} 0 -600 0 0 0.4 0.4 {}
T {VA 0.45 to 0.7 V DC, AC-coupled, outputs held near 0.375 VDD} 0 -640 0 0 0.4 0.4 {}
T {10 uA diode, pin 0.43 V at ss_cold} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPB l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=p10 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=p11 lab=IBIAS}
C {lab_pin.sym} 220 230 0 0 {name=p12 lab=IBIAS}
C {lab_pin.sym} 220 200 0 0 {name=p13 lab=VDD}
T {50 uA tail, VSD 0.3 V at ss_cold} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPT[4:0] l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p14 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=p15 lab=IBIAS}
C {lab_pin.sym} 620 230 0 0 {name=p16 lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=p17 lab=VDD}
T {150k: CM at 0.375 VDD} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RRT w=0.5e-6 l=293e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=p18 lab=VDD}
C {lab_pin.sym} 1000 230 0 0 {name=p19 lab=vcm}
T {32k} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RCM w=0.5e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=p20 lab=vcm}
C {lab_pin.sym} 1400 230 0 0 {name=p21 lab=vgb}
T {57k: pair gates at 0.24 VDD, pair VSD 0.18 V or more} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RGB w=0.5e-6 l=113e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=p22 lab=vgb}
C {lab_pin.sym} 1800 230 0 0 {name=p23 lab=VSS}
T {5 uA into sink diode} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=p24 lab=VDD}
C {lab_pin.sym} 2180 200 0 0 {name=p25 lab=IBIAS}
C {lab_pin.sym} 2220 230 0 0 {name=p26 lab=nbias}
C {lab_pin.sym} 2220 200 0 0 {name=p27 lab=VDD}
T {5% wider than a sink unit: sets 20 uA at the drains VDS} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNB l=6u w=5.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=p28 lab=nbias}
C {lab_pin.sym} 180 500 0 0 {name=p29 lab=nbias}
C {lab_pin.sym} 220 530 0 0 {name=p30 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=p31 lab=VSS}
T {5 pF coupling, bottom plate on VA} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CCP model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=p32 lab=gp}
C {lab_pin.sym} 600 530 0 0 {name=p33 lab=VA}
T {5 pF, same network on the reference gate} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CCN model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=p34 lab=gn}
C {lab_pin.sym} 1000 530 0 0 {name=p35 lab=VSS}
T {11 Mohm at ff_cold: corner under 4 kHz} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 500 0 0 {name=RHP w=0.5e-6 l=4000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=p36 lab=gp}
C {lab_pin.sym} 1400 530 0 0 {name=p37 lab=vgb}
T {matches RHP} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 500 0 0 {name=RHN w=0.5e-6 l=4000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=p38 lab=gn}
C {lab_pin.sym} 1800 530 0 0 {name=p39 lab=vgb}
T {weak inversion: gm 0.6 mS at 25 uA, WL 80 for 0.35 mV} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPP l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=p40 lab=tail}
C {lab_pin.sym} 2180 500 0 0 {name=p41 lab=gp}
C {lab_pin.sym} 2220 530 0 0 {name=p42 lab=outp}
C {lab_pin.sym} 2220 500 0 0 {name=p43 lab=tail}
T {matches MPP} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPM l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=p44 lab=tail}
C {lab_pin.sym} 180 800 0 0 {name=p45 lab=gn}
C {lab_pin.sym} 220 830 0 0 {name=p46 lab=outn}
C {lab_pin.sym} 220 800 0 0 {name=p47 lab=tail}
T {20 uA fixed sink, Vov 0.2 V for low gm and offset} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNFP[3:0] l=6u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=p48 lab=outp}
C {lab_pin.sym} 580 800 0 0 {name=p49 lab=nbias}
C {lab_pin.sym} 620 830 0 0 {name=p50 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=p51 lab=VSS}
T {matches MNFP} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNFN[3:0] l=6u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=p52 lab=outn}
C {lab_pin.sym} 980 800 0 0 {name=p53 lab=nbias}
C {lab_pin.sym} 1020 830 0 0 {name=p54 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=p55 lab=VSS}
T {5 uA sink set by CM loop, short for speed} 1440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNCP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=p56 lab=outp}
C {lab_pin.sym} 1380 800 0 0 {name=p57 lab=ncm}
C {lab_pin.sym} 1420 830 0 0 {name=p58 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=p59 lab=VSS}
T {matches MNCP} 1840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNCN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=p60 lab=outn}
C {lab_pin.sym} 1780 800 0 0 {name=p61 lab=ncm}
C {lab_pin.sym} 1820 830 0 0 {name=p62 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=p63 lab=VSS}
T {5 uA sense tail} 2240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MPCA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=p64 lab=VDD}
C {lab_pin.sym} 2180 800 0 0 {name=p65 lab=IBIAS}
C {lab_pin.sym} 2220 830 0 0 {name=p66 lab=cta}
C {lab_pin.sym} 2220 800 0 0 {name=p67 lab=VDD}
T {5 uA sense tail} 240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPCB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=p68 lab=VDD}
C {lab_pin.sym} 180 1100 0 0 {name=p69 lab=IBIAS}
C {lab_pin.sym} 220 1130 0 0 {name=p70 lab=ctb}
C {lab_pin.sym} 220 1100 0 0 {name=p71 lab=VDD}
T {weak inversion for loop gain} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPSA l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=p72 lab=cta}
C {lab_pin.sym} 580 1100 0 0 {name=p73 lab=outp}
C {lab_pin.sym} 620 1130 0 0 {name=p74 lab=nsense}
C {lab_pin.sym} 620 1100 0 0 {name=p75 lab=cta}
T {reference side} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MPRA l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=p76 lab=cta}
C {lab_pin.sym} 980 1100 0 0 {name=p77 lab=vcm}
C {lab_pin.sym} 1020 1130 0 0 {name=p78 lab=ncm}
C {lab_pin.sym} 1020 1100 0 0 {name=p79 lab=cta}
T {weak inversion for loop gain} 1440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPSB l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=p80 lab=ctb}
C {lab_pin.sym} 1380 1100 0 0 {name=p81 lab=outn}
C {lab_pin.sym} 1420 1130 0 0 {name=p82 lab=nsense}
C {lab_pin.sym} 1420 1100 0 0 {name=p83 lab=ctb}
T {reference side} 1840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPRB l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=p84 lab=ctb}
C {lab_pin.sym} 1780 1100 0 0 {name=p85 lab=vcm}
C {lab_pin.sym} 1820 1130 0 0 {name=p86 lab=ncm}
C {lab_pin.sym} 1820 1100 0 0 {name=p87 lab=ctb}
T {5 uA diode, 1:1 to MNCP and MNCN} 2240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=MNCD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=p88 lab=ncm}
C {lab_pin.sym} 2180 1100 0 0 {name=p89 lab=ncm}
C {lab_pin.sym} 2220 1130 0 0 {name=p90 lab=VSS}
C {lab_pin.sym} 2220 1100 0 0 {name=p91 lab=VSS}
T {equal VDS on both sides of the sense pairs} 240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNSD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=p92 lab=nsense}
C {lab_pin.sym} 180 1400 0 0 {name=p93 lab=nsense}
C {lab_pin.sym} 220 1430 0 0 {name=p94 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=p95 lab=VSS}
T {200 ohm at tt, 650 ohm at ss_cold} 640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MSW1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=p96 lab=outp}
C {lab_pin.sym} 580 1400 0 0 {name=p97 lab=di_chop_en}
C {lab_pin.sym} 620 1430 0 0 {name=p98 lab=IOP}
C {lab_pin.sym} 620 1400 0 0 {name=p99 lab=VSS}
T {mirror of MSW1} 1040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MSW2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=p100 lab=outp}
C {lab_pin.sym} 980 1400 0 0 {name=p101 lab=di_chopb_en}
C {lab_pin.sym} 1020 1430 0 0 {name=p102 lab=ION}
C {lab_pin.sym} 1020 1400 0 0 {name=p103 lab=VSS}
T {mirror of MSW1} 1440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MSW3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=p104 lab=outn}
C {lab_pin.sym} 1380 1400 0 0 {name=p105 lab=di_chop_en}
C {lab_pin.sym} 1420 1430 0 0 {name=p106 lab=ION}
C {lab_pin.sym} 1420 1400 0 0 {name=p107 lab=VSS}
T {mirror of MSW1} 1840 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MSW4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=p108 lab=outn}
C {lab_pin.sym} 1780 1400 0 0 {name=p109 lab=di_chopb_en}
C {lab_pin.sym} 1820 1430 0 0 {name=p110 lab=IOP}
C {lab_pin.sym} 1820 1400 0 0 {name=p111 lab=VSS}
T {dump while EN is low} 2240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1400 0 0 {name=MSD1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=p112 lab=outp}
C {lab_pin.sym} 2180 1400 0 0 {name=p113 lab=di_en_b}
C {lab_pin.sym} 2220 1430 0 0 {name=p114 lab=dump}
C {lab_pin.sym} 2220 1400 0 0 {name=p115 lab=VSS}
T {matches MSD1} 240 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MSD2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=p116 lab=outn}
C {lab_pin.sym} 180 1700 0 0 {name=p117 lab=di_en_b}
C {lab_pin.sym} 220 1730 0 0 {name=p118 lab=dump}
C {lab_pin.sym} 220 1700 0 0 {name=p119 lab=VSS}
T {1 pF slows the CM loop while EN is low} 640 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=CDMP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=p120 lab=dump}
C {lab_pin.sym} 600 1730 0 0 {name=p121 lab=VSS}
T {parks dump at vcm while EN is high} 1040 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=MSDH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=p122 lab=dump}
C {lab_pin.sym} 980 1700 0 0 {name=p123 lab=EN}
C {lab_pin.sym} 1020 1730 0 0 {name=p124 lab=vcm}
C {lab_pin.sym} 1020 1700 0 0 {name=p125 lab=VSS}
T {NAND CHOP EN} 1440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=p126 lab=VDD}
C {lab_pin.sym} 1380 1700 0 0 {name=p127 lab=CHOP}
C {lab_pin.sym} 1420 1730 0 0 {name=p128 lab=di_chop_nand}
C {lab_pin.sym} 1420 1700 0 0 {name=p129 lab=VDD}
T {NAND CHOP EN} 1840 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 0 {name=p130 lab=VDD}
C {lab_pin.sym} 1780 1700 0 0 {name=p131 lab=EN}
C {lab_pin.sym} 1820 1730 0 0 {name=p132 lab=di_chop_nand}
C {lab_pin.sym} 1820 1700 0 0 {name=p133 lab=VDD}
T {CHOP on top for equal edges} 2240 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 0 {name=p134 lab=di_chop_nand}
C {lab_pin.sym} 2180 1700 0 0 {name=p135 lab=CHOP}
C {lab_pin.sym} 2220 1730 0 0 {name=p136 lab=di_chop_stack}
C {lab_pin.sym} 2220 1700 0 0 {name=p137 lab=VSS}
T {NAND CHOP EN} 240 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=p138 lab=di_chop_stack}
C {lab_pin.sym} 180 2000 0 0 {name=p139 lab=EN}
C {lab_pin.sym} 220 2030 0 0 {name=p140 lab=VSS}
C {lab_pin.sym} 220 2000 0 0 {name=p141 lab=VSS}
T {fast rise: make before break} 640 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MPG3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=p142 lab=VDD}
C {lab_pin.sym} 580 2000 0 0 {name=p143 lab=di_chop_nand}
C {lab_pin.sym} 620 2030 0 0 {name=p144 lab=di_chop_en}
C {lab_pin.sym} 620 2000 0 0 {name=p145 lab=VDD}
T {slow fall: make before break} 1040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MNG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=p146 lab=di_chop_en}
C {lab_pin.sym} 980 2000 0 0 {name=p147 lab=di_chop_nand}
C {lab_pin.sym} 1020 2030 0 0 {name=p148 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=p149 lab=VSS}
T {NAND CHOPB EN} 1440 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=p150 lab=VDD}
C {lab_pin.sym} 1380 2000 0 0 {name=p151 lab=CHOPB}
C {lab_pin.sym} 1420 2030 0 0 {name=p152 lab=di_chopb_nand}
C {lab_pin.sym} 1420 2000 0 0 {name=p153 lab=VDD}
T {NAND CHOPB EN} 1840 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPG5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=p154 lab=VDD}
C {lab_pin.sym} 1780 2000 0 0 {name=p155 lab=EN}
C {lab_pin.sym} 1820 2030 0 0 {name=p156 lab=di_chopb_nand}
C {lab_pin.sym} 1820 2000 0 0 {name=p157 lab=VDD}
T {CHOPB on top for equal edges} 2240 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=MNG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 0 {name=p158 lab=di_chopb_nand}
C {lab_pin.sym} 2180 2000 0 0 {name=p159 lab=CHOPB}
C {lab_pin.sym} 2220 2030 0 0 {name=p160 lab=di_chopb_stack}
C {lab_pin.sym} 2220 2000 0 0 {name=p161 lab=VSS}
T {NAND CHOPB EN} 240 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MNG5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=p162 lab=di_chopb_stack}
C {lab_pin.sym} 180 2300 0 0 {name=p163 lab=EN}
C {lab_pin.sym} 220 2330 0 0 {name=p164 lab=VSS}
C {lab_pin.sym} 220 2300 0 0 {name=p165 lab=VSS}
T {fast rise: make before break} 640 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=MPG6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=p166 lab=VDD}
C {lab_pin.sym} 580 2300 0 0 {name=p167 lab=di_chopb_nand}
C {lab_pin.sym} 620 2330 0 0 {name=p168 lab=di_chopb_en}
C {lab_pin.sym} 620 2300 0 0 {name=p169 lab=VDD}
T {slow fall: make before break} 1040 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=MNG6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=p170 lab=di_chopb_en}
C {lab_pin.sym} 980 2300 0 0 {name=p171 lab=di_chopb_nand}
C {lab_pin.sym} 1020 2330 0 0 {name=p172 lab=VSS}
C {lab_pin.sym} 1020 2300 0 0 {name=p173 lab=VSS}
T {fast rise: dump on before the commutator opens} 1440 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2300 0 0 {name=MPG7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=p174 lab=VDD}
C {lab_pin.sym} 1380 2300 0 0 {name=p175 lab=EN}
C {lab_pin.sym} 1420 2330 0 0 {name=p176 lab=di_en_b}
C {lab_pin.sym} 1420 2300 0 0 {name=p177 lab=VDD}
T {slow fall: dump off after the commutator closes} 1840 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2300 0 0 {name=MNG7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=p178 lab=di_en_b}
C {lab_pin.sym} 1780 2300 0 0 {name=p179 lab=EN}
C {lab_pin.sym} 1820 2330 0 0 {name=p180 lab=VSS}
C {lab_pin.sym} 1820 2300 0 0 {name=p181 lab=VSS}
