# CHOP mid reference

from tools.leaf_schematic import nmos, pmos, rhigh, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("VRH", "in"),
    ("VMID", "in"),
    ("VRL", "in"),
    ("Q", "in"),
    ("QB", "in"),
    ("REF", "out"),
]

NOTES = [
    "Mid comparator reference, VMID less DELTA while VSW rises and VMID plus DELTA while it falls\n"
    "DELTA is about the mid comparator's overdrive, so CHOP leads by DELTA over the slope,\n"
    "which cancels the part of the comparator's delay that grows as the slope falls\n"
    "DELTA is a ratio of VRH - VRL and follows no corner\n"
    "both dividers meet at VMID, so their currents cancel there",
]

DEVICES = [
    # dividers to VMID
    rhigh("RU1", "VRH", "up", w="0.5e-6", l="217.3e-6",
          reason="590 k a side, 0.5 uA from VRH and VRL"),
    rhigh("RU2", "up", "VMID", w="0.5e-6", l="2.7e-6", reason="7.3 k, DELTA 3.8 mV"),
    rhigh("RD2", "VMID", "dn", w="0.5e-6", l="2.7e-6"),
    rhigh("RD1", "dn", "VRL", w="0.5e-6", l="217.3e-6"),

    # direction select
    nmos("MNU", "REF", "Q", "up", "VSS", w="1u", l="0.13u", reason="transmission gates, Q high while VSW falls"),
    pmos("MPU", "REF", "QB", "up", "VDD", w="2u", l="0.13u"),
    nmos("MND", "REF", "QB", "dn", "VSS", w="1u", l="0.13u"),
    pmos("MPD", "REF", "Q", "dn", "VDD", w="2u", l="0.13u"),

    # wire loads
    wire_cap("Cw_up", "up", "VSS", "5f", reason="wire estimate"),
    wire_cap("Cw_dn", "dn", "VSS", "5f"),
    wire_cap("Cw_ref", "REF", "VSS", "5f"),
]
