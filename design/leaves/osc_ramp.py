# Ramp current sources

from tools.leaf_schematic import nmos, pmos

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IN", "inout"),
    ("Q", "in"),
    ("QB", "in"),
    ("VG", "inout"),
    ("VSW", "inout"),
]

NOTES = [
    "Ramp current sources, steered at their drains\n"
    "IN: diode that the DAC sinks, up to 45 uA\n"
    "Q high: source into VG, Q low: sink from VG\n"
    "the idle source dumps into VSW, so the amplifier output current stays constant\n"
    "VG held near 0.375 V by the VSW amplifier",
]

DEVICES = [
    # input mirror
    pmos("MPD", "IN", "IN", "VDD", "VDD", w="16u", l="1u", reason="DAC diode, VSG 0.55 V at 45 uA"),
    pmos("MPM", "nd", "IN", "VDD", "VDD", w="16u", l="1u", reason="copy for the sink"),
    nmos("MND", "nd", "nd", "VSS", "VSS", w="12u", l="1u", reason="sink diode, VDsat 0.15 V"),

    # ramp sources
    pmos("MPS", "ps", "IN", "VDD", "VDD", w="16u", l="1u", reason="ramp source"),
    nmos("MNS", "ns", "nd", "VSS", "VSS", w="12u", l="1u", reason="ramp sink"),

    # steering switches
    pmos("MPSON", "VG", "QB", "ps", "VDD", w="2u", l="0.13u", reason="steer to VG"),
    pmos("MPSOFF", "VSW", "Q", "ps", "VDD", w="2u", l="0.13u",
         reason="dump into VSW, so the amplifier carries no ramp current"),
    nmos("MNSON", "VG", "QB", "ns", "VSS", w="2u", l="0.13u", reason="steer from VG"),
    nmos("MNSOFF", "VSW", "Q", "ns", "VSS", w="2u", l="0.13u", reason="dump into VSW"),
]
