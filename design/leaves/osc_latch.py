# Ramp direction latch

from tools.leaf_schematic import nmos, pmos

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
    pmos("MPQ2", "Q", "qn", "VDD", "VDD", w="2u", l="0.13u", reason="drives four switch gates"),
    nmos("MNQ2", "Q", "qn", "VSS", "VSS", w="1u", l="0.13u"),
    pmos("MPB1", "qbn", "qbi", "VDD", "VDD", w="1u", l="0.13u"),
    nmos("MNB1", "qbn", "qbi", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPB2", "QB", "qbn", "VDD", "VDD", w="2u", l="0.13u"),
    nmos("MNB2", "QB", "qbn", "VSS", "VSS", w="1u", l="0.13u"),
]
