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
    "Continuous comparator for the mid-point crossing of VSW, osc_comparator's stages with a larger pair\n"
    "and twice the current in the later stages\n"
    "VDD 1.08 to 1.32 V, about 170 uA, OUT high when INP > INM\n"
    "INM comes from mid_reference, whose buffer absorbs the pair's kickback",
]

DEVICES = [
    # first stage
    nmos("MN0", "t1", "VBN", "VSS", "VSS", w="9.6u", l="2u", reason="tail 48 uA"),
    nmos("MN1", "a1", "INP", "t1", "VSS", w="32u", l="2u", reason="four times the window pair's area,\noffset about 0.7 mV"),
    nmos("MN2", "a2", "INM", "t1", "VSS", w="32u", l="2u"),
    rppd("R1", "VDD", "a1", w="0.5e-6", l="16e-6", reason="8.3 k, 0.2 V drop"),
    rppd("R2", "VDD", "a2", w="0.5e-6", l="16e-6"),

    # second stage
    nmos("MN3", "t2", "VBN", "VSS", "VSS", w="12u", l="2u", reason="tail 60 uA"),
    nmos("MN4", "b1", "a2", "t2", "VSS", w="8u", l="0.5u", reason="second stage"),
    nmos("MN5", "b2", "a1", "t2", "VSS", w="8u", l="0.5u"),
    rppd("R3", "VDD", "b1", w="0.5e-6", l="22.5e-6", reason="11.5 k, 0.35 V drop"),
    rppd("R4", "VDD", "b2", w="0.5e-6", l="22.5e-6"),

    # mirror stage
    nmos("MN6", "t3", "VBN", "VSS", "VSS", w="12u", l="2u", reason="tail 60 uA"),
    nmos("MN7", "cm", "b2", "t3", "VSS", w="4u", l="0.5u", reason="to single ended"),
    nmos("MN8", "x", "b1", "t3", "VSS", w="4u", l="0.5u"),
    pmos("MP1", "cm", "cm", "VDD", "VDD", w="4u", l="0.5u", reason="mirror"),
    pmos("MP2", "x", "cm", "VDD", "VDD", w="4u", l="0.5u"),

    # output inverters
    pmos("MPI1", "y", "x", "VDD", "VDD", w="1u", l="0.13u", reason="restores the edge"),
    nmos("MNI1", "y", "x", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPI2", "OUT", "y", "VDD", "VDD", w="2u", l="0.13u", reason="drives the delay line and mid_reference"),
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
