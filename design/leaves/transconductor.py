# Transconductor

from tools.leaf_schematic import nmos, pmos, rppd, rhigh, cap_cmim, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("VA", "in"),
    ("CHOP", "in"),
    ("CHOPB", "in"),
    ("EN", "in"),
    ("IOP", "out"),
    ("ION", "out"),
]

NOTES = [
    "Transconductor with commutator",
    "VDD 1.08 to 1.32 V, 80 uA at typical",
    "Gm 0.52 mS differential at 2.89 MHz (0.41 to 0.65 mS over corners), high-pass corner 1.4 to 2.7 kHz",
    "VA 0.45 to 0.7 V DC, AC-coupled, outputs held near 0.375 VDD",
    "Output offset nulled on gn while EN is low, held while EN is high",
]

DEVICES = [
    # bias branch
    pmos("MPB", "IBIAS", "IBIAS", "VDD", "VDD", w="8u", l="2u", reason="10 uA diode, pin 0.43 V at ss_cold"),
    pmos("MPT[4:0]", "tail", "IBIAS", "VDD", "VDD", w="8u", l="2u",
         reason="50 uA tail, VSD 0.3 V at ss_cold"),
    rppd("RRT", "VDD", "vcm", w="0.5e-6", l="293e-6", reason="150k: CM at 0.375 VDD"),
    rppd("RCM", "vcm", "vgb", w="0.5e-6", l="63e-6", reason="32k"),
    rppd("RGB", "vgb", "VSS", w="0.5e-6", l="113e-6",
         reason="57k: pair gates at 0.24 VDD, pair VSD 0.18 V or more"),
    pmos("MPN", "nbias", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="5 uA into sink diode"),
    nmos("MNB", "nbias", "nbias", "VSS", "VSS", w="2.625u", l="6u",
         reason="5% wider than a sink unit: sets 20 uA at the drains VDS"),

    # input network
    cap_cmim("CCP", "gp", "VA", w="58e-6", l="58e-6", reason="5 pF coupling, bottom plate on VA"),
    cap_cmim("CCN", "gn", "VSS", w="61e-6", l="61e-6",
             reason="5.6 pF: reference gate at AC ground, holds the offset correction"),
    rhigh("RHP", "gp", "vgb", w="0.5e-6", l="4000e-6", reason="11 Mohm at ff_cold: corner under 4 kHz"),
    rhigh("RHN", "gn", "gnb", w="0.5e-6", l="2000e-6",
          reason="5.5 Mohm: with RNB the same DC path as RHP, for equal gate leakage drops"),
    cap_cmim("CNB", "gnb", "VSS", w="75e-6", l="75e-6",
             reason="8.4 pF: holds RHN's far end, so gn droops 1% in a window"),
    rhigh("RNB", "gnb", "vgb", w="0.5e-6", l="2000e-6", reason="5.5 Mohm, matches RHN"),

    # input pair
    pmos("MPP", "outp", "gp", "tail", "tail", w="160u", l="0.5u", ng=16,
         reason="weak inversion: gm 0.6 mS at 25 uA, WL 80 for 0.35 mV"),
    pmos("MPM", "outn", "gn", "tail", "tail", w="160u", l="0.5u", ng=16, reason="matches MPP"),

    # current sinks
    nmos("MNFP[3:0]", "outp", "nbias", "VSS", "VSS", w="2.5u", l="6u",
         reason="20 uA fixed sink, Vov near 0.3 V for low gm, offset as at 5 um"),
    nmos("MNFN[3:0]", "outn", "nbias", "VSS", "VSS", w="2.5u", l="6u", reason="matches MNFP"),
    nmos("MNCP", "outp", "ncm", "VSS", "VSS", w="4u", l="2u",
         reason="5 uA sink set by CM loop, short for speed"),
    nmos("MNCN", "outn", "ncm", "VSS", "VSS", w="4u", l="2u", reason="matches MNCP"),

    # common-mode loop
    pmos("MPCA", "cta", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="5 uA sense tail"),
    pmos("MPCB", "ctb", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="5 uA sense tail"),
    pmos("MPSA", "nsense", "outp", "cta", "cta", w="20u", l="0.5u", ng=2,
         reason="weak inversion for loop gain"),
    pmos("MPRA", "ncm", "vcm", "cta", "cta", w="20u", l="0.5u", ng=2, reason="reference side"),
    pmos("MPSB", "nsense", "outn", "ctb", "ctb", w="20u", l="0.5u", ng=2,
         reason="weak inversion for loop gain"),
    pmos("MPRB", "ncm", "vcm", "ctb", "ctb", w="20u", l="0.5u", ng=2, reason="reference side"),
    nmos("MNCD", "ncm", "ncm", "VSS", "VSS", w="4u", l="2u", reason="5 uA diode, 1:1 to MNCP and MNCN"),
    nmos("MNSD", "nsense", "nsense", "VSS", "VSS", w="4u", l="2u",
         reason="equal VDS on both sides of the sense pairs"),

    # commutator and dump
    nmos("MSW1", "outp", "di_chop_en", "IOP", "VSS", w="8u", l="0.13u",
         reason="200 ohm at tt, 650 ohm at ss_cold"),
    nmos("MSW2", "outp", "di_chopb_en", "ION", "VSS", w="8u", l="0.13u", reason="mirror of MSW1"),
    nmos("MSW3", "outn", "di_chop_en", "ION", "VSS", w="8u", l="0.13u", reason="mirror of MSW1"),
    nmos("MSW4", "outn", "di_chopb_en", "IOP", "VSS", w="8u", l="0.13u", reason="mirror of MSW1"),
    nmos("MSD1", "outp", "di_en_b", "dsp", "VSS", w="8u", l="0.13u", reason="dump while EN is low"),
    nmos("MSD2", "outn", "di_en_b", "dsn", "VSS", w="8u", l="0.13u", reason="matches MSD1"),
    rppd("RDP", "dsp", "dump", w="0.5e-6", l="77e-6",
         reason="40k: offset current into a voltage for the offset loop"),
    rppd("RDN", "dsn", "dump", w="0.5e-6", l="77e-6", reason="matches RDP"),
    cap_cmim("CDMP", "dump", "VSS", w="26e-6", l="26e-6", reason="1 pF slows the CM loop while EN is low"),
    nmos("MSDH", "dump", "EN", "vcm", "VSS", w="1u", l="0.13u", reason="parks dump at vcm while EN is high"),

    # offset loop, closed while EN is low
    pmos("MPAT", "azt", "IBIAS", "VDD", "VDD", w="1u", l="20u", reason="150 nA tail: gm near 2 uS"),
    pmos("MPAN", "aza", "dsn", "azt", "azt", w="2u", l="4u", reason="area 8 for 0.8 mV"),
    pmos("MPAP", "azo", "dsp", "azt", "azt", w="2u", l="4u", reason="matches MPAN"),
    nmos("MNAD", "aza", "aza", "VSS", "VSS", w="1u", l="16u",
         reason="narrow: diode near the output's 0.24 VDD, long for low DIBL"),
    nmos("MNAO", "azo", "aza", "VSS", "VSS", w="1u", l="16u", reason="matches MNAD"),
    nmos("MSZ", "azo", "di_en_b", "gn", "VSS", w="0.3u", l="0.13u",
         reason="small: charge into gn's 5 pF under 0.1 mV"),
    nmos("MSZB", "azo", "di_en_b", "gnb", "VSS", w="0.3u", l="0.13u", reason="matches MSZ"),
    nmos("MSZP", "azo", "di_az_park", "vgb", "VSS", w="0.3u", l="0.13u",
         reason="parks the output while EN is high"),

    # gate logic
    pmos("MPG1", "di_chop_nand", "CHOP", "VDD", "VDD", w="1u", l="0.13u", reason="NAND CHOP EN"),
    pmos("MPG2", "di_chop_nand", "EN", "VDD", "VDD", w="1u", l="0.13u", reason="NAND CHOP EN"),
    nmos("MNG1", "di_chop_nand", "CHOP", "di_chop_stack", "VSS", w="1u", l="0.13u",
         reason="CHOP on top for equal edges"),
    nmos("MNG2", "di_chop_stack", "EN", "VSS", "VSS", w="1u", l="0.13u", reason="NAND CHOP EN"),
    pmos("MPG3", "di_chop_en", "di_chop_nand", "VDD", "VDD", w="4u", l="0.13u",
         reason="fast rise: make before break"),
    nmos("MNG3", "di_chop_en", "di_chop_nand", "VSS", "VSS", w="0.5u", l="0.13u",
         reason="slow fall: make before break"),
    pmos("MPG4", "di_chopb_nand", "CHOPB", "VDD", "VDD", w="1u", l="0.13u", reason="NAND CHOPB EN"),
    pmos("MPG5", "di_chopb_nand", "EN", "VDD", "VDD", w="1u", l="0.13u", reason="NAND CHOPB EN"),
    nmos("MNG4", "di_chopb_nand", "CHOPB", "di_chopb_stack", "VSS", w="1u", l="0.13u",
         reason="CHOPB on top for equal edges"),
    nmos("MNG5", "di_chopb_stack", "EN", "VSS", "VSS", w="1u", l="0.13u", reason="NAND CHOPB EN"),
    pmos("MPG6", "di_chopb_en", "di_chopb_nand", "VDD", "VDD", w="4u", l="0.13u",
         reason="fast rise: make before break"),
    nmos("MNG6", "di_chopb_en", "di_chopb_nand", "VSS", "VSS", w="0.5u", l="0.13u",
         reason="slow fall: make before break"),
    pmos("MPG7", "di_en_b", "EN", "VDD", "VDD", w="4u", l="0.13u",
         reason="fast rise: dump on before the commutator opens"),
    nmos("MNG7", "di_en_b", "EN", "VSS", "VSS", w="0.5u", l="0.13u",
         reason="slow fall: dump off after the commutator closes"),
    pmos("MPG8", "di_az_park", "di_en_b", "VDD", "VDD", w="0.5u", l="0.5u",
         reason="slow rise: park after MSZ opens"),
    nmos("MNG8", "di_az_park", "di_en_b", "VSS", "VSS", w="1u", l="0.13u", reason="fast fall"),

    # wire estimates
    wire_cap("Cw_dsp", "dsp", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_dsn", "dsn", "VSS", "5f"),
    wire_cap("Cw_azt", "azt", "VSS", "5f"),
    wire_cap("Cw_aza", "aza", "VSS", "5f"),
    wire_cap("Cw_azo", "azo", "VSS", "5f"),
    wire_cap("Cw_park", "di_az_park", "VSS", "5f"),
]
