# Integrator

from tools.leaf_schematic import nmos, pmos, rppd, rhigh, cap_cmim

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("IOP", "in"),
    ("ION", "in"),
    ("RST", "in"),
    ("VOP", "out"),
    ("VON", "out"),
]

NOTES = [
    "Integrator, fully differential two-stage Miller",
    "VDD 1.08 to 1.32 V, 105 uA at typical",
    "GBW 50 MHz, Cint 5 pF per side, inputs and outputs near 0.377 VDD",
    "Linear output range +/-0.6 V differential at 1.08 V",
]

DEVICES = [
    # bias and reference
    pmos("MPB", "IBIAS", "IBIAS", "VDD", "VDD", w="8u", l="2u", reason="10 uA diode, pin 0.43 V at ss_cold"),
    rppd("RRT", "VDD", "vcm", w="0.5e-6", l="293e-6",
         reason="150k: CM at 0.377 VDD, where the input CM loop settles"),
    rppd("RCM", "vcm", "VSS", w="0.5e-6", l="177e-6", reason="91k"),

    # first stage
    pmos("MPT[1:0]", "tail", "IBIAS", "VDD", "VDD", w="8u", l="2u", reason="20 uA tail"),
    pmos("MP1", "s1n", "IOP", "tail", "tail", w="40u", l="0.5u", ng=4,
         reason="weak inversion, tail VSD 0.2 V at ss_cold"),
    pmos("MP2", "s1p", "ION", "tail", "tail", w="40u", l="0.5u", ng=4, reason="matches MP1"),
    nmos("MNL1", "s1n", "ncmfb", "VSS", "VSS", w="2u", l="1u", reason="10 uA load, set by CMFB"),
    nmos("MNL2", "s1p", "ncmfb", "VSS", "VSS", w="2u", l="1u", reason="matches MNL1"),

    # second stage
    nmos("MNOP", "VOP", "s1p", "VSS", "VSS", w="16u", l="0.25u",
         reason="30 uA driver, wide for swing down to 0.15 V"),
    nmos("MNON", "VON", "s1n", "VSS", "VSS", w="16u", l="0.25u", reason="matches MNOP"),
    pmos("MPOP[2:0]", "VOP", "IBIAS", "VDD", "VDD", w="8u", l="2u", reason="30 uA output source"),
    pmos("MPON[2:0]", "VON", "IBIAS", "VDD", "VDD", w="8u", l="2u", reason="30 uA output source"),

    # Miller compensation
    rppd("RZP", "s1p", "zp", w="1e-6", l="8e-6", reason="about 1/gm of MNOP"),
    cap_cmim("CMP", "zp", "VOP", w="19e-6", l="19e-6", reason="0.55 pF Miller, GBW near 50 MHz"),
    rppd("RZN", "s1n", "zn", w="1e-6", l="8e-6", reason="matches RZP"),
    cap_cmim("CMN", "zn", "VON", w="19e-6", l="19e-6", reason="matches CMP"),

    # integrating capacitors and reset
    cap_cmim("CIP", "IOP", "VOP", w="58e-6", l="58e-6", reason="Cint 5 pF, bottom plate on VOP"),
    cap_cmim("CIN", "ION", "VON", w="58e-6", l="58e-6", reason="Cint 5 pF, bottom plate on VON"),
    nmos("MRP", "IOP", "RST", "VOP", "VSS", w="1u", l="0.13u", reason="reset short, 0.7 V drive"),
    nmos("MRN", "ION", "RST", "VON", "VSS", w="1u", l="0.13u", reason="matches MRP"),

    # output common mode
    rhigh("RSP", "VOP", "vcms", w="0.5e-6", l="60e-6", reason="200k sense"),
    rhigh("RSN", "VON", "vcms", w="0.5e-6", l="60e-6", reason="200k sense"),
    cap_cmim("CSP", "vcms", "VOP", w="8e-6", l="8e-6", reason="100 fF bypass of the sense pole"),
    cap_cmim("CSN", "vcms", "VON", w="8e-6", l="8e-6", reason="100 fF bypass of the sense pole"),
    pmos("MPCT", "ctail", "IBIAS", "VDD", "VDD", w="8u", l="2u", reason="10 uA CMFB tail"),
    pmos("MPE1", "ncmfb", "vcms", "ctail", "ctail", w="20u", l="0.5u", ng=2,
         reason="weak inversion, CM error under 5 mV"),
    pmos("MPE2", "nref", "vcm", "ctail", "ctail", w="20u", l="0.5u", ng=2, reason="reference side"),
    nmos("MNCF", "ncmfb", "ncmfb", "VSS", "VSS", w="1u", l="1u", reason="5 uA diode, 1:2 to the loads"),
    nmos("MNCX", "nref", "nref", "VSS", "VSS", w="1u", l="1u", reason="matches MNCF, removes the CLM offset"),
]
