# CHOP mid reference

from tools.leaf_schematic import nmos, pmos, rppd, cap_cmim, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("VBN", "in"),
    ("VSW", "in"),
    ("Q", "in"),
    ("QB", "in"),
    ("SET", "in"),
    ("RESET", "in"),
    ("MID", "in"),
    ("VMID", "in"),
    ("VREF", "out"),
]

NOTES = [
    "Mid-point of the triangle from its own peak and trough, for the CHOP comparator\n"
    "C1 tracks VSW from the rising mid crossing to the high turn (Q falls low to high ends it)\n"
    "C2 tracks VSW from the falling mid crossing to the low turn\n"
    "C1, C2 and CR are joined from the low turn to the rising mid crossing, so CR settles to\n"
    "the mean of the last peak and trough within two or three periods",
    "A unity-gain buffer drives VREF, so the comparator's kickback never reaches CR\n"
    "RESET also joins the capacitors, so that a reference outside the triangle walks back into it",
]

DEVICES = [
    # switch decode
    pmos("MPM", "midb", "MID", "VDD", "VDD", w="0.6u", l="0.13u", reason="MID inverted"),
    nmos("MNM", "midb", "MID", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPT1A", "p1a", "Q", "VDD", "VDD", w="1.5u", l="0.13u",
         reason="t1 = NOR(Q, midb, RESET), C1 tracks"),
    pmos("MPT1B", "p1b", "midb", "p1a", "VDD", w="1.5u", l="0.13u"),
    pmos("MPT1C", "t1", "RESET", "p1b", "VDD", w="1.5u", l="0.13u"),
    nmos("MNT1A", "t1", "Q", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNT1B", "t1", "midb", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNT1C", "t1", "RESET", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPT2A", "p2a", "QB", "VDD", "VDD", w="1.5u", l="0.13u",
         reason="t2 = NOR(QB, MID, SET), C2 tracks"),
    pmos("MPT2B", "p2b", "MID", "p2a", "VDD", w="1.5u", l="0.13u"),
    pmos("MPT2C", "t2", "SET", "p2b", "VDD", w="1.5u", l="0.13u"),
    nmos("MNT2A", "t2", "QB", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNT2B", "t2", "MID", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNT2C", "t2", "SET", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPXA", "pxa", "midb", "VDD", "VDD", w="1u", l="0.13u", reason="x = NOR(midb, RESET)"),
    pmos("MPXB", "x", "RESET", "pxa", "VDD", w="1u", l="0.13u"),
    nmos("MNXA", "x", "midb", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNXB", "x", "RESET", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPSA", "psa", "Q", "VDD", "VDD", w="1u", l="0.13u", reason="sh = NOR(Q, x), the capacitors join"),
    pmos("MPSB", "sh", "x", "psa", "VDD", w="1u", l="0.13u"),
    nmos("MNSA", "sh", "Q", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNSB", "sh", "x", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPB1", "t1b", "t1", "VDD", "VDD", w="0.6u", l="0.13u", reason="complements for the gates"),
    nmos("MNB1", "t1b", "t1", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPB2", "t2b", "t2", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNB2", "t2b", "t2", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPB3", "shb", "sh", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNB3", "shb", "sh", "VSS", "VSS", w="0.3u", l="0.13u"),

    # peak and trough samplers
    rppd("RT1", "VSW", "n1", w="0.5e-6", l="9.6e-6",
         reason="5 k, keeps the switch's charge and\nthe capacitor's step off VSW"),
    rppd("RT2", "VSW", "n2", w="0.5e-6", l="9.6e-6"),
    nmos("MNT1", "n1", "t1", "c1", "VSS", w="0.5u", l="0.13u", reason="transmission gate, equal for both samplers"),
    pmos("MPT1", "n1", "t1b", "c1", "VDD", w="1u", l="0.13u"),
    nmos("MNT2", "n2", "t2", "c2", "VSS", w="0.5u", l="0.13u"),
    pmos("MPT2", "n2", "t2b", "c2", "VDD", w="1u", l="0.13u"),
    cap_cmim("C1", "c1", "VSS", w="18.3e-6", l="18.3e-6", reason="0.5 pF peak"),
    cap_cmim("C2", "c2", "VSS", w="18.3e-6", l="18.3e-6", reason="0.5 pF trough, matched to C1"),

    # averaging
    nmos("MNS1", "c1", "sh", "cr", "VSS", w="0.5u", l="0.13u", reason="joins C1 to CR"),
    pmos("MPS1", "c1", "shb", "cr", "VDD", w="1u", l="0.13u"),
    nmos("MNS2", "c2", "sh", "cr", "VSS", w="0.5u", l="0.13u", reason="joins C2 to CR"),
    pmos("MPS2", "c2", "shb", "cr", "VDD", w="1u", l="0.13u"),
    cap_cmim("CR", "cr", "VSS", w="18.3e-6", l="18.3e-6", reason="0.5 pF, holds the mean for the falling crossing"),
    nmos("MLK", "cr", "VMID", "VMID", "VSS", w="0.15u", l="10u",
         reason="off near VMID, gives CR a DC path\nfor the operating point"),

    # unity-gain buffer
    nmos("MT", "tail", "VBN", "VSS", "VSS", w="4.8u", l="2u", reason="tail 25 uA"),
    nmos("MA", "da", "cr", "tail", "VSS", w="64u", l="2u", reason="pair offset about 0.5 mV"),
    nmos("MB", "VREF", "VREF", "tail", "VSS", w="64u", l="2u"),
    rppd("RA", "ga", "da", w="0.5e-6", l="10e-6",
         reason="5.2 k, brings da down to VREF,\nso the pair's drains match at tt"),
    pmos("MPA", "ga", "ga", "VDD", "VDD", w="32u", l="4u", reason="mirror"),
    pmos("MPB", "VREF", "ga", "VDD", "VDD", w="32u", l="4u"),
    cap_cmim("CO", "VREF", "VSS", w="25.8e-6", l="25.8e-6", reason="1 pF, takes the comparator's kickback"),

    # wire loads
    wire_cap("Cw_midb", "midb", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_p1a", "p1a", "VSS", "5f"),
    wire_cap("Cw_p1b", "p1b", "VSS", "5f"),
    wire_cap("Cw_t1", "t1", "VSS", "5f"),
    wire_cap("Cw_p2a", "p2a", "VSS", "5f"),
    wire_cap("Cw_p2b", "p2b", "VSS", "5f"),
    wire_cap("Cw_t2", "t2", "VSS", "5f"),
    wire_cap("Cw_pxa", "pxa", "VSS", "5f"),
    wire_cap("Cw_x", "x", "VSS", "5f"),
    wire_cap("Cw_psa", "psa", "VSS", "5f"),
    wire_cap("Cw_sh", "sh", "VSS", "5f"),
    wire_cap("Cw_t1b", "t1b", "VSS", "5f"),
    wire_cap("Cw_t2b", "t2b", "VSS", "5f"),
    wire_cap("Cw_shb", "shb", "VSS", "5f"),
    wire_cap("Cw_n1", "n1", "VSS", "5f"),
    wire_cap("Cw_n2", "n2", "VSS", "5f"),
    wire_cap("Cw_tail", "tail", "VSS", "5f"),
    wire_cap("Cw_da", "da", "VSS", "5f"),
    wire_cap("Cw_ga", "ga", "VSS", "5f"),
]
