# CHOP mid comparator

from tools.leaf_schematic import nmos, pmos, rppd, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("VBN", "in"),
    ("INP", "in"),
    ("INM", "in"),
    ("OUT", "out"),
]

NOTES = [
    "Continuous comparator for the mid-point crossing of VSW, osc_comparator's stages and pair\n"
    "at twice its first-stage current and four times its later-stage currents\n"
    "VDD 1.08 to 1.32 V, about 340 uA, OUT high when INP > INM\n"
    "the pair keeps the window pair's size, because a larger gate\n"
    "moves its reference with VSW through the ladder's 52 k",
]

DEVICES = [
    # first stage
    nmos("MN0", "t1", "VBN", "VSS", "VSS", w="19.2u", l="2u", reason="tail 96 uA"),
    nmos("MN1", "a1", "INP", "t1", "VSS", w="16u", l="1u", reason="pair offset about 1.4 mV"),
    nmos("MN2", "a2", "INM", "t1", "VSS", w="16u", l="1u"),
    rppd("R1", "VDD", "a1", w="1e-6", l="16e-6", reason="4.2 k, 0.2 V drop"),
    rppd("R2", "VDD", "a2", w="1e-6", l="16e-6"),

    # second stage
    nmos("MN3", "t2", "VBN", "VSS", "VSS", w="24u", l="2u", reason="tail 120 uA"),
    nmos("MN4", "b1", "a2", "t2", "VSS", w="16u", l="0.5u", reason="second stage"),
    nmos("MN5", "b2", "a1", "t2", "VSS", w="16u", l="0.5u"),
    rppd("R3", "VDD", "b1", w="1e-6", l="22.5e-6", reason="5.9 k, 0.35 V drop"),
    rppd("R4", "VDD", "b2", w="1e-6", l="22.5e-6"),

    # mirror stage
    nmos("MN6", "t3", "VBN", "VSS", "VSS", w="24u", l="2u", reason="tail 120 uA"),
    nmos("MN7", "cm", "b2", "t3", "VSS", w="8u", l="0.5u", reason="to single ended"),
    nmos("MN8", "x", "b1", "t3", "VSS", w="8u", l="0.5u"),
    pmos("MP1", "cm", "cm", "VDD", "VDD", w="8u", l="0.5u", reason="mirror"),
    pmos("MP2", "x", "cm", "VDD", "VDD", w="8u", l="0.5u"),

    # output inverters
    pmos("MPI1", "y", "x", "VDD", "VDD", w="1u", l="0.13u", reason="restores the edge"),
    nmos("MNI1", "y", "x", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPI2", "OUT", "y", "VDD", "VDD", w="2u", l="0.13u", reason="drives the delay line"),
    nmos("MNI2", "OUT", "y", "VSS", "VSS", w="1u", l="0.13u"),

    # wire loads
    wire_cap("Cw_t1", "t1", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_a1", "a1", "VSS", "5f"),
    wire_cap("Cw_a2", "a2", "VSS", "5f"),
    wire_cap("Cw_t2", "t2", "VSS", "5f"),
    wire_cap("Cw_b1", "b1", "VSS", "5f"),
    wire_cap("Cw_b2", "b2", "VSS", "5f"),
    wire_cap("Cw_t3", "t3", "VSS", "5f"),
    wire_cap("Cw_cm", "cm", "VSS", "5f"),
    wire_cap("Cw_x", "x", "VSS", "5f"),
    wire_cap("Cw_y", "y", "VSS", "5f"),
]
