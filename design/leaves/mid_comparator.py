# CHOP mid comparator

from tools.leaf_schematic import nmos, pmos, rppd, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("INP", "in"),
    ("INM", "in"),
    ("Q", "in"),
    ("QB", "in"),
    ("OUT", "out"),
]

NOTES = [
    "Continuous comparator for the mid-point crossing of VSW, osc_comparator's stages on an own bias\n"
    "VDD 1.08 to 1.32 V, about 125 uA, OUT high when INP > INM\n"
    "Q and QB steer 3.2 uA into one of the second stage's loads, which leads the crossing:\n"
    "toward OUT high while VSW rises (QB high), toward OUT low while it falls (Q high)\n"
    "the lead cancels the part of the delay that grows as the slope falls\n"
    "Q and QB switch only at the turns, and the steering stays off the first stage,\n"
    "whose drains couple into VMID, and off Q and QB's load, which sets the turn",
]

DEVICES = [
    # own bias
    pmos("MPB", "vbm", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="10 uA from IBIAS, keeps VBN unloaded"),
    nmos("MNB", "vbm", "vbm", "VSS", "VSS", w="2u", l="2u", reason="diode at VBN's density"),

    # first stage
    nmos("MN0", "t1", "vbm", "VSS", "VSS", w="9.6u", l="2u", reason="tail 48 uA, 0.16 V of headroom at ss_cold"),
    nmos("MN1", "a1", "INP", "t1", "VSS", w="16u", l="1u", reason="window pair's size, kickback on VMID"),
    nmos("MN2", "a2", "INM", "t1", "VSS", w="16u", l="1u"),
    rppd("R1", "VDD", "a1", w="0.5e-6", l="16e-6", reason="8.3 k, 0.2 V drop"),
    rppd("R2", "VDD", "a2", w="0.5e-6", l="16e-6"),

    # second stage
    nmos("MN3", "t2", "vbm", "VSS", "VSS", w="6u", l="2u", reason="tail 30 uA"),
    nmos("MN4", "b1", "a2", "t2", "VSS", w="4u", l="0.5u", reason="second stage"),
    nmos("MN5", "b2", "a1", "t2", "VSS", w="4u", l="0.5u"),
    rppd("R3", "VDD", "b1", w="0.5e-6", l="45e-6", reason="23 k, 0.35 V drop"),
    rppd("R4", "VDD", "b2", w="0.5e-6", l="45e-6"),

    # direction lead
    nmos("MNO", "to", "vbm", "VSS", "VSS", w="0.65u", l="2u", reason="3.2 uA, flattens the lag from 1.3 to 2.9 MHz"),
    nmos("MNU", "b1", "QB", "to", "VSS", w="0.3u", l="0.13u", reason="smallest gate on Q and QB"),
    nmos("MND", "b2", "Q", "to", "VSS", w="0.3u", l="0.13u"),

    # mirror stage
    nmos("MN6", "t3", "vbm", "VSS", "VSS", w="6u", l="2u", reason="tail 30 uA"),
    nmos("MN7", "cm", "b2", "t3", "VSS", w="2u", l="0.5u", reason="to single ended"),
    nmos("MN8", "x", "b1", "t3", "VSS", w="2u", l="0.5u"),
    pmos("MP1", "cm", "cm", "VDD", "VDD", w="2u", l="0.5u", reason="mirror"),
    pmos("MP2", "x", "cm", "VDD", "VDD", w="2u", l="0.5u"),

    # output inverters
    pmos("MPI1", "y", "x", "VDD", "VDD", w="0.6u", l="0.13u", reason="restores the edge"),
    nmos("MNI1", "y", "x", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPI2", "OUT", "y", "VDD", "VDD", w="1u", l="0.13u", reason="drives the delay line"),
    nmos("MNI2", "OUT", "y", "VSS", "VSS", w="0.5u", l="0.13u"),

    # wire loads
    wire_cap("Cw_vbm", "vbm", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_t1", "t1", "VSS", "5f"),
    wire_cap("Cw_a1", "a1", "VSS", "5f"),
    wire_cap("Cw_a2", "a2", "VSS", "5f"),
    wire_cap("Cw_to", "to", "VSS", "5f"),
    wire_cap("Cw_t2", "t2", "VSS", "5f"),
    wire_cap("Cw_b1", "b1", "VSS", "5f"),
    wire_cap("Cw_b2", "b2", "VSS", "5f"),
    wire_cap("Cw_t3", "t3", "VSS", "5f"),
    wire_cap("Cw_cm", "cm", "VSS", "5f"),
    wire_cap("Cw_x", "x", "VSS", "5f"),
    wire_cap("Cw_y", "y", "VSS", "5f"),
]
