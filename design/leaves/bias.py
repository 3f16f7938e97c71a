# Bias mirror

from tools.leaf_schematic import nmos, rppd

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IREF", "in"),
    ("IB_OSC", "out"),
    ("IB_AMP", "out"),
    ("IB_GM", "out"),
    ("IB_INT", "out"),
    ("IB_DIS", "out"),
]

NOTES = [
    "Bias",
    "VDD 1.08 to 1.32 V, IREF 10 uA from the bench, five outputs sinking 10 uA each (0.05 mA in all)\n"
    "Outputs hold with the pin from 0.3 V to VDD. The mirror is fed from IREF and is not\n"
    "self-biased, so it needs no start-up circuit.",
]

DEVICES = [
    # reference branch
    rppd("RCAS", "IREF", "nmirror", w="0.5u", l="40u", reason="0.21 V at 10 uA\nlifts the cascode gates"),
    nmos("MNCREF", "nmirror", "IREF", "nref", "VSS", w="8u", l="1u", reason="cascode, as outputs"),
    nmos("MNREF", "nref", "nmirror", "VSS", "VSS", w="8u", l="2u",
         reason="mirror unit, VDsat 0.1 V\n0.7 mV sigma(VT)"),

    # cascoded output mirrors
    nmos("MNCOSC", "IB_OSC", "IREF", "nosc", "VSS", w="8u", l="1u", reason="cascode, output resistance"),
    nmos("MNOSC", "nosc", "nmirror", "VSS", "VSS", w="8u", l="2u", reason="1:1 with MNREF"),
    nmos("MNCAMP", "IB_AMP", "IREF", "namp", "VSS", w="8u", l="1u", reason="cascode, output resistance"),
    nmos("MNAMP", "namp", "nmirror", "VSS", "VSS", w="8u", l="2u", reason="1:1 with MNREF"),
    nmos("MNCGM", "IB_GM", "IREF", "ngm", "VSS", w="8u", l="1u", reason="cascode, output resistance"),
    nmos("MNGM", "ngm", "nmirror", "VSS", "VSS", w="8u", l="2u", reason="1:1 with MNREF"),
    nmos("MNCINT", "IB_INT", "IREF", "nint", "VSS", w="8u", l="1u", reason="cascode, output resistance"),
    nmos("MNINT", "nint", "nmirror", "VSS", "VSS", w="8u", l="2u", reason="1:1 with MNREF"),
    nmos("MNCDIS", "IB_DIS", "IREF", "ndis", "VSS", w="8u", l="1u", reason="cascode, output resistance"),
    nmos("MNDIS", "ndis", "nmirror", "VSS", "VSS", w="8u", l="2u", reason="1:1 with MNREF"),
]
