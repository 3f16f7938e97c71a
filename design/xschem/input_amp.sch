v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input amplifier} 0 -400 0 0 0.3 0.3 {}
T {VDD 1.08 to 1.32 V, 0.30 mA at typical (10 uA from IBIAS, 10 uA replica, 0.28 mA input device)
Gain 9 at typical, 6.8 at ss_hot, output pole near 50 MHz with the transconductor as load
Input: the plate current through RREAD, VIN at VRET (0.27 to 0.38 V), VRET needs 1 uF to VSS off chip
VOUT DC 0.33 to 0.58 V, VDS of MNIN at least VDsat + 0.15 V at ss_cold} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=VIN}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VRET}
C {opin.sym} -300 -250 0 0 {name=p6 lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPBIAS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
T {10 uA diode, pin near VDD-0.5 V} 160 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPRET l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=VRET}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=VDD}
T {1:1, feeds the replica} 560 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNRET l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l9 lab=VRET}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=VRET}
C {lab_pin.sym} 920 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l12 lab=VSS}
T {replica unit at 10 uA
sets VRET} 960 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MNIN l=0.5u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l13 lab=VOUT}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=VIN}
C {lab_pin.sym} 120 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l16 lab=VSS}
T {24 fingers of the replica, 0.28 mA
gm 5.5 mS, gm/ID 19} 160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RLOAD w=2u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 500 430 0 1 {name=l18 lab=VOUT}
T {2.6 k: gain 9
VOUT 0.39 V at ss_cold} 560 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CPOLE model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l19 lab=VOUT}
C {lab_pin.sym} 900 430 0 1 {name=l20 lab=VSS}
T {1.35 pF, pole near 50 MHz
for the delay that CHOP matches} 960 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 100 700 0 0 {name=RREAD w=4u l=56u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 670 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 100 730 0 1 {name=l22 lab=VRET}
T {100 ohm sense resistor
1.29 nV/rtHz} 160 640 0 0 0.25 0.25 {}
