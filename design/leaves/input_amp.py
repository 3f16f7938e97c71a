# Input amplifier

from tools.leaf_schematic import nmos, pmos, rppd, rsil, cap_cmim

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("VIN", "in"),
    ("VRET", "inout"),
    ("VOUT", "out"),
]

NOTES = [
    "Input amplifier",
    "VDD 1.08 to 1.32 V, 0.30 mA at typical (10 uA from IBIAS, 10 uA replica, 0.28 mA input device)\n"
    "Gain 9 at typical, 6.8 at ss_hot, output pole near 50 MHz with the transconductor as load\n"
    "Input: the plate current through RREAD, VIN at VRET (0.27 to 0.38 V), VRET needs 1 uF to VSS off chip\n"
    "VOUT DC 0.33 to 0.58 V, VDS of MNIN at least VDsat + 0.15 V at ss_cold",
]

DEVICES = [
    # bias and replica
    pmos("MPBIAS", "IBIAS", "IBIAS", "VDD", "VDD", w="4u", l="1u", reason="10 uA diode, pin near VDD-0.5 V"),
    pmos("MPRET", "VRET", "IBIAS", "VDD", "VDD", w="4u", l="1u", reason="1:1, feeds the replica"),
    nmos("MNRET", "VRET", "VRET", "VSS", "VSS", w="8u", l="0.5u", reason="replica unit at 10 uA\nsets VRET"),

    # gain stage
    nmos("MNIN", "VOUT", "VIN", "VSS", "VSS", w="192u", l="0.5u", ng=24,
         reason="24 fingers of the replica, 0.28 mA\ngm 5.5 mS, gm/ID 19"),
    rppd("RLOAD", "VDD", "VOUT", w="2u", l="20u", reason="2.6 k: gain 9\nVOUT 0.39 V at ss_cold"),
    cap_cmim("CPOLE", "VOUT", "VSS", w="30e-6", l="30e-6",
             reason="1.35 pF, pole near 50 MHz\nfor the delay that CHOP matches"),

    # read resistor
    rsil("RREAD", "VIN", "VRET", w="4u", l="56u", reason="100 ohm sense resistor\n1.29 nV/rtHz"),
]
