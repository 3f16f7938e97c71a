# Ramp direction latch

from tools.leaf_schematic import nmos, pmos, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("S", "in"),
    ("R", "in"),
    ("Q", "out"),
    ("QB", "out"),
]

NOTES = [
    "SR latch of the ramp direction, NOR pair\n"
    "Q high: VSW falls\n"
    "S and R from the comparators, active high",
]

DEVICES = [
    # NOR pair
    pmos("MPA_qi", "m_qi", "R", "VDD", "VDD", w="1.5u", l="0.13u", reason="NOR2"),
    pmos("MPB_qi", "qi", "qbi", "m_qi", "VDD", w="1.5u", l="0.13u"),
    nmos("MNA_qi", "qi", "R", "VSS", "VSS", w="0.5u", l="0.13u"),
    nmos("MNB_qi", "qi", "qbi", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPA_qbi", "m_qbi", "S", "VDD", "VDD", w="1.5u", l="0.13u", reason="NOR2"),
    pmos("MPB_qbi", "qbi", "qi", "m_qbi", "VDD", w="1.5u", l="0.13u"),
    nmos("MNA_qbi", "qbi", "S", "VSS", "VSS", w="0.5u", l="0.13u"),
    nmos("MNB_qbi", "qbi", "qi", "VSS", "VSS", w="0.5u", l="0.13u"),

    # output buffers
    pmos("MPQ1", "qn", "qi", "VDD", "VDD", w="1u", l="0.13u", reason="buffer"),
    nmos("MNQ1", "qn", "qi", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPQ2", "Q", "qn", "VDD", "VDD", w="2u", l="0.13u", reason="drives the ramp's gate drivers"),
    nmos("MNQ2", "Q", "qn", "VSS", "VSS", w="1u", l="0.13u"),
    pmos("MPB1", "qbn", "qbi", "VDD", "VDD", w="1u", l="0.13u"),
    nmos("MNB1", "qbn", "qbi", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPB2", "QB", "qbn", "VDD", "VDD", w="2u", l="0.13u"),
    nmos("MNB2", "QB", "qbn", "VSS", "VSS", w="1u", l="0.13u"),

    # wire loads
    wire_cap("Cw_m_qi", "m_qi", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_m_qbi", "m_qbi", "VSS", "5f"),
    wire_cap("Cw_qi", "qi", "VSS", "5f"),
    wire_cap("Cw_qbi", "qbi", "VSS", "5f"),
    wire_cap("Cw_qn", "qn", "VSS", "5f"),
    wire_cap("Cw_qbn", "qbn", "VSS", "5f"),
]
