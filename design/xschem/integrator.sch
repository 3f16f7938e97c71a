v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 240 -400 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=IOP}
C {ipin.sym} 480 -400 0 0 {name=p5 lab=ION}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=RST}
C {opin.sym} 720 -400 0 0 {name=p7 lab=VOP}
C {opin.sym} 840 -400 0 0 {name=p8 lab=VON}
T {Integrator, fully differential two-stage Miller} 0 -520 0 0 0.4 0.4 {}
T {VDD 1.08 to 1.32 V, 105 uA at typical} 0 -560 0 0 0.4 0.4 {}
T {GBW 50 MHz, Cint 5 pF per side, inputs and outputs near 0.377 VDD} 0 -600 0 0 0.4 0.4 {}
T {Linear output range +/-0.6 V differential at 1.08 V} 0 -640 0 0 0.4 0.4 {}
T {10 uA diode, pin 0.43 V at ss_cold} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPB l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=p10 lab=IBIAS}
C {lab_pin.sym} 220 230 0 0 {name=p11 lab=IBIAS}
C {lab_pin.sym} 220 200 0 0 {name=p12 lab=VDD}
T {150k: CM at 0.377 VDD, where the input CM loop settles} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RRT w=0.5e-6 l=293e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} 600 230 0 0 {name=p14 lab=vcm}
T {91k} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RCM w=0.5e-6 l=177e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=p15 lab=vcm}
C {lab_pin.sym} 1000 230 0 0 {name=p16 lab=VSS}
T {20 uA tail} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPT[1:0] l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=p17 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=p18 lab=IBIAS}
C {lab_pin.sym} 1420 230 0 0 {name=p19 lab=tail}
C {lab_pin.sym} 1420 200 0 0 {name=p20 lab=VDD}
T {weak inversion, tail VSD 0.2 V at ss_cold} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=p21 lab=tail}
C {lab_pin.sym} 1780 200 0 0 {name=p22 lab=IOP}
C {lab_pin.sym} 1820 230 0 0 {name=p23 lab=s1n}
C {lab_pin.sym} 1820 200 0 0 {name=p24 lab=tail}
T {matches MP1} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MP2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=p25 lab=tail}
C {lab_pin.sym} 2180 200 0 0 {name=p26 lab=ION}
C {lab_pin.sym} 2220 230 0 0 {name=p27 lab=s1p}
C {lab_pin.sym} 2220 200 0 0 {name=p28 lab=tail}
T {10 uA load, set by CMFB} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNL1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=p29 lab=s1n}
C {lab_pin.sym} 180 500 0 0 {name=p30 lab=ncmfb}
C {lab_pin.sym} 220 530 0 0 {name=p31 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=p32 lab=VSS}
T {matches MNL1} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNL2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=p33 lab=s1p}
C {lab_pin.sym} 580 500 0 0 {name=p34 lab=ncmfb}
C {lab_pin.sym} 620 530 0 0 {name=p35 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=p36 lab=VSS}
T {30 uA driver, wide for swing down to 0.15 V} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNOP l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=p37 lab=VOP}
C {lab_pin.sym} 980 500 0 0 {name=p38 lab=s1p}
C {lab_pin.sym} 1020 530 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=p40 lab=VSS}
T {matches MNOP} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MNON l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=p41 lab=VON}
C {lab_pin.sym} 1380 500 0 0 {name=p42 lab=s1n}
C {lab_pin.sym} 1420 530 0 0 {name=p43 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=p44 lab=VSS}
T {30 uA output source} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPOP[2:0] l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=p45 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=p46 lab=IBIAS}
C {lab_pin.sym} 1820 530 0 0 {name=p47 lab=VOP}
C {lab_pin.sym} 1820 500 0 0 {name=p48 lab=VDD}
T {30 uA output source} 2240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPON[2:0] l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=p49 lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=p50 lab=IBIAS}
C {lab_pin.sym} 2220 530 0 0 {name=p51 lab=VON}
C {lab_pin.sym} 2220 500 0 0 {name=p52 lab=VDD}
T {about 1/gm of MNOP} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RZP w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=p53 lab=s1p}
C {lab_pin.sym} 200 830 0 0 {name=p54 lab=zp}
T {0.55 pF Miller, GBW near 50 MHz} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CMP model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=p55 lab=zp}
C {lab_pin.sym} 600 830 0 0 {name=p56 lab=VOP}
T {matches RZP} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RZN w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=p57 lab=s1n}
C {lab_pin.sym} 1000 830 0 0 {name=p58 lab=zn}
T {matches CMP} 1440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CMN model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=p59 lab=zn}
C {lab_pin.sym} 1400 830 0 0 {name=p60 lab=VON}
T {Cint 5 pF, bottom plate on VOP} 1840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CIP model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=p61 lab=IOP}
C {lab_pin.sym} 1800 830 0 0 {name=p62 lab=VOP}
T {Cint 5 pF, bottom plate on VON} 2240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 800 0 0 {name=CIN model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=p63 lab=ION}
C {lab_pin.sym} 2200 830 0 0 {name=p64 lab=VON}
T {reset short, 0.7 V drive} 240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=p65 lab=IOP}
C {lab_pin.sym} 180 1100 0 0 {name=p66 lab=RST}
C {lab_pin.sym} 220 1130 0 0 {name=p67 lab=VOP}
C {lab_pin.sym} 220 1100 0 0 {name=p68 lab=VSS}
T {matches MRP} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=p69 lab=ION}
C {lab_pin.sym} 580 1100 0 0 {name=p70 lab=RST}
C {lab_pin.sym} 620 1130 0 0 {name=p71 lab=VON}
C {lab_pin.sym} 620 1100 0 0 {name=p72 lab=VSS}
T {200k sense} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1100 0 0 {name=RSP w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=p73 lab=VOP}
C {lab_pin.sym} 1000 1130 0 0 {name=p74 lab=vcms}
T {200k sense} 1440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 1100 0 0 {name=RSN w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1070 0 0 {name=p75 lab=VON}
C {lab_pin.sym} 1400 1130 0 0 {name=p76 lab=vcms}
T {100 fF bypass of the sense pole} 1840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1100 0 0 {name=CSP model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=p77 lab=vcms}
C {lab_pin.sym} 1800 1130 0 0 {name=p78 lab=VOP}
T {100 fF bypass of the sense pole} 2240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1100 0 0 {name=CSN model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 0 {name=p79 lab=vcms}
C {lab_pin.sym} 2200 1130 0 0 {name=p80 lab=VON}
T {10 uA CMFB tail} 240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPCT l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=p81 lab=VDD}
C {lab_pin.sym} 180 1400 0 0 {name=p82 lab=IBIAS}
C {lab_pin.sym} 220 1430 0 0 {name=p83 lab=ctail}
C {lab_pin.sym} 220 1400 0 0 {name=p84 lab=VDD}
T {weak inversion, CM error under 5 mV} 640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPE1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=p85 lab=ctail}
C {lab_pin.sym} 580 1400 0 0 {name=p86 lab=vcms}
C {lab_pin.sym} 620 1430 0 0 {name=p87 lab=ncmfb}
C {lab_pin.sym} 620 1400 0 0 {name=p88 lab=ctail}
T {reference side} 1040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPE2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=p89 lab=ctail}
C {lab_pin.sym} 980 1400 0 0 {name=p90 lab=vcm}
C {lab_pin.sym} 1020 1430 0 0 {name=p91 lab=nref}
C {lab_pin.sym} 1020 1400 0 0 {name=p92 lab=ctail}
T {5 uA diode, 1:2 to the loads} 1440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNCF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=p93 lab=ncmfb}
C {lab_pin.sym} 1380 1400 0 0 {name=p94 lab=ncmfb}
C {lab_pin.sym} 1420 1430 0 0 {name=p95 lab=VSS}
C {lab_pin.sym} 1420 1400 0 0 {name=p96 lab=VSS}
T {matches MNCF, removes the CLM offset} 1840 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNCX l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=p97 lab=nref}
C {lab_pin.sym} 1780 1400 0 0 {name=p98 lab=nref}
C {lab_pin.sym} 1820 1430 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 1820 1400 0 0 {name=p100 lab=VSS}
