# VSW amplifier

from tools.leaf_schematic import nmos, pmos, rppd, cap_cmim

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("VRH", "in"),
    ("VRL", "in"),
    ("VG", "inout"),
    ("OUT", "out"),
    ("VSW", "inout"),
    ("VMID", "out"),
    ("VBN", "out"),
    ("VSWD", "out"),
    ("FEED", "inout"),
]

NOTES = [
    "VSW integrator amplifier, C_T 10 pF from VSW to VG\n"
    "OUT and VSW are joined one level up, so that a bench can break the loop\n"
    "VDD 1.08 to 1.32 V, about 80 uA\n"
    "VG common mode VRL + (VRH - VRL) / 4, VSW 0.21 to 0.85 V\n"
    "loop 70 MHz and 52 degrees at typical with the plate load\n"
    "FEED is the first stage output, where osc_ramp supplies C_C's current at each slope",
]

DEVICES = [
    # reference ladder
    rppd("RH1", "VRH", "mh", w="1e-6", l="200e-6", reason="ladder, 52 k each"),
    rppd("RH2", "mh", "VMID", w="1e-6", l="200e-6"),
    rppd("RL1", "VMID", "vcm", w="1e-6", l="200e-6"),
    rppd("RL2", "vcm", "VRL", w="1e-6", l="200e-6"),
    cap_cmim("CMID", "VMID", "VSS", w="30e-6", l="30e-6", reason="holds VMID against kickback"),
    cap_cmim("CCM", "vcm", "VSS", w="30e-6", l="30e-6"),

    # timing capacitor
    cap_cmim("CT1", "VSW", "VG", w="57.7e-6", l="57.7e-6", reason="C_T, two halves of 5 pF"),
    cap_cmim("CT2", "VSW", "VG", w="57.7e-6", l="57.7e-6"),

    # two-stage amplifier
    pmos("MPT", "tail", "IBIAS", "VDD", "VDD", w="12u", l="2u", reason="tail 30 uA"),
    pmos("MPA", "o0", "VG", "tail", "tail", w="10u", l="0.5u", reason="input pair, gm1 sets the loop"),
    pmos("MPB", "FEED", "vcm", "tail", "tail", w="10u", l="0.5u"),
    nmos("MNA", "o0", "o0", "VSS", "VSS", w="1u", l="0.5u", reason="mirror load"),
    nmos("MNB", "FEED", "o0", "VSS", "VSS", w="1u", l="0.5u"),
    nmos("MN2", "OUT", "FEED", "VSS", "VSS", w="12u", l="0.25u",
         reason="gm2 1.2 mS, second pole above 150 MHz"),
    pmos("MP2", "OUT", "IBIAS", "VDD", "VDD", w="16u", l="2u", reason="sources 40 uA"),
    cap_cmim("CC", "OUT", "zc", w="13e-6", l="13e-6", reason="Miller, 0.25 pF sets 70 MHz"),
    rppd("RZ", "zc", "FEED", w="1e-6", l="4e-6", reason="zero nulling, 1 k"),

    # VBN bias
    pmos("MPN", "VBN", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="10 uA for VBN"),
    nmos("MNN", "VBN", "VBN", "VSS", "VSS", w="2u", l="2u", reason="NMOS bias diode"),

    # window tap
    rppd("RD1", "VSW", "VSWD", w="0.5e-6", l="60e-6", reason="VSWD about halfway between VSW and VRH"),
    rppd("RD2", "VRH", "VSWD", w="0.5e-6", l="62.6e-6",
         reason="4% longer than RD1, lifts the low turn\nso the triangle sits near VMID"),
    cap_cmim("CLEAD", "VSW", "VSWD", w="16e-6", l="16e-6",
             reason="phase lead on VSWD, the turns start early\nby about the comparator and latch delay"),
]
