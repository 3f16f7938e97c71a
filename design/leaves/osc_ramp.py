# Ramp current sources

from tools.leaf_schematic import nmos, pmos, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IN", "inout"),
    ("Q", "in"),
    ("QB", "in"),
    ("VG", "inout"),
    ("VSW", "inout"),
    ("FEED", "inout"),
]

NOTES = [
    "Ramp current sources, steered at their drains\n"
    "IN: diode that the DAC sinks, up to 45 uA\n"
    "Q high: source into VG, Q low: sink from VG\n"
    "the idle source dumps into VSW, so the amplifier output current stays constant\n"
    "VG held near 0.375 V by the VSW amplifier",
    "Each switch pair is made before it is broken, so ps and ns never float\n"
    "PMOS gates fall fast and rise slowly, NMOS gates rise fast and fall slowly",
]

DEVICES = [
    # input mirror
    pmos("MPD", "IN", "IN", "VDD", "VDD", w="16u", l="1u", ng=4, reason="DAC diode, VSG 0.55 V at 45 uA"),
    pmos("MPM", "nd", "IN", "VDD", "VDD", w="16u", l="1u", ng=4, reason="copy for the sink"),
    nmos("MND", "nd", "nd", "VSS", "VSS", w="12u", l="1u", ng=4, reason="sink diode, VDsat 0.15 V"),

    # ramp sources
    pmos("MPS", "ps", "IN", "VDD", "VDD", w="16u", l="1u", ng=4, reason="ramp source"),
    nmos("MNS", "ns", "nd", "VSS", "VSS", w="12u", l="1u", ng=4, reason="ramp sink"),

    # steering switches
    pmos("MPSON", "VG", "gpon", "ps", "VDD", w="2u", l="0.13u", reason="steer to VG"),
    pmos("MPSOFF", "VSW", "gpoff", "ps", "VDD", w="2u", l="0.13u",
         reason="dump into VSW, so the amplifier carries no ramp current"),
    nmos("MNSON", "VG", "gnon", "ns", "VSS", w="2u", l="0.13u", reason="steer from VG"),
    nmos("MNSOFF", "VSW", "gnoff", "ns", "VSS", w="2u", l="0.13u", reason="dump into VSW"),

    # Miller feed
    pmos("MPF", "pf", "IN", "VDD", "VDD", w="0.4u", l="1u",
         reason="I/40, the current C_C carries at the ramp's slope,\nso the amplifier's first stage need not flip at a turn"),
    nmos("MNF", "nf", "nd", "VSS", "VSS", w="0.3u", l="1u"),
    pmos("MPFON", "FEED", "gpon", "pf", "VDD", w="0.5u", l="0.13u", reason="into the first stage output as VSW falls"),
    pmos("MPFOFF", "VSS", "gpoff", "pf", "VDD", w="0.5u", l="0.13u"),
    nmos("MNFON", "FEED", "gnon", "nf", "VSS", w="0.5u", l="0.13u", reason="out of it as VSW rises"),
    nmos("MNFOFF", "VDD", "gnoff", "nf", "VSS", w="0.5u", l="0.13u"),

    # PMOS gate drivers, NOR pair
    pmos("MPDA1", "pa1", "Q", "VDD", "VDD", w="1u", l="0.13u",
         reason="gpon = NOR(Q, gpoff), so the PMOS\nswitches are never both off"),
    pmos("MPDA2", "pa2", "gpoff", "pa1", "VDD", w="1u", l="0.13u"),
    pmos("MPDAS", "gpon", "VSS", "pa2", "VDD", w="0.3u", l="1u",
         reason="slow rise, so the switch that breaks\nhands its node over gently"),
    nmos("MNDAS", "gpon", "VDD", "na", "VSS", w="0.3u", l="1u",
         reason="fall of about 0.5 ns"),
    nmos("MNDA1", "na", "Q", "VSS", "VSS", w="0.5u", l="0.13u"),
    nmos("MNDA2", "na", "gpoff", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPDB1", "pb1", "QB", "VDD", "VDD", w="1u", l="0.13u", reason="gpoff = NOR(QB, gpon)"),
    pmos("MPDB2", "pb2", "gpon", "pb1", "VDD", w="1u", l="0.13u"),
    pmos("MPDBS", "gpoff", "VSS", "pb2", "VDD", w="0.3u", l="1u"),
    nmos("MNDBS", "gpoff", "VDD", "nb", "VSS", w="0.3u", l="1u"),
    nmos("MNDB1", "nb", "QB", "VSS", "VSS", w="0.5u", l="0.13u"),
    nmos("MNDB2", "nb", "gpon", "VSS", "VSS", w="0.5u", l="0.13u"),

    # NMOS gate drivers, NAND pair
    pmos("MPDC1", "pc", "Q", "VDD", "VDD", w="1u", l="0.13u",
         reason="gnon = NAND(Q, gnoff), so the NMOS\nswitches are never both off"),
    pmos("MPDC2", "pc", "gnoff", "VDD", "VDD", w="1u", l="0.13u"),
    pmos("MPDCS", "gnon", "VSS", "pc", "VDD", w="0.5u", l="1u", reason="rise of about 0.5 ns"),
    nmos("MNDCS", "gnon", "VDD", "nc1", "VSS", w="0.15u", l="1u", reason="slow fall"),
    nmos("MNDC1", "nc1", "Q", "nc2", "VSS", w="0.5u", l="0.13u"),
    nmos("MNDC2", "nc2", "gnoff", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPDD1", "pd", "QB", "VDD", "VDD", w="1u", l="0.13u", reason="gnoff = NAND(QB, gnon)"),
    pmos("MPDD2", "pd", "gnon", "VDD", "VDD", w="1u", l="0.13u"),
    pmos("MPDDS", "gnoff", "VSS", "pd", "VDD", w="0.5u", l="1u"),
    nmos("MNDDS", "gnoff", "VDD", "nd1", "VSS", w="0.15u", l="1u"),
    nmos("MNDD1", "nd1", "QB", "nd2", "VSS", w="0.5u", l="0.13u"),
    nmos("MNDD2", "nd2", "gnon", "VSS", "VSS", w="0.5u", l="0.13u"),

    # wire loads
    wire_cap("Cw_gpon", "gpon", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_gpoff", "gpoff", "VSS", "5f"),
    wire_cap("Cw_gnon", "gnon", "VSS", "5f"),
    wire_cap("Cw_gnoff", "gnoff", "VSS", "5f"),
    wire_cap("Cw_pa1", "pa1", "VSS", "5f"),
    wire_cap("Cw_pa2", "pa2", "VSS", "5f"),
    wire_cap("Cw_na", "na", "VSS", "5f"),
    wire_cap("Cw_pb1", "pb1", "VSS", "5f"),
    wire_cap("Cw_pb2", "pb2", "VSS", "5f"),
    wire_cap("Cw_nb", "nb", "VSS", "5f"),
    wire_cap("Cw_pc", "pc", "VSS", "5f"),
    wire_cap("Cw_nc1", "nc1", "VSS", "5f"),
    wire_cap("Cw_nc2", "nc2", "VSS", "5f"),
    wire_cap("Cw_pd", "pd", "VSS", "5f"),
    wire_cap("Cw_nd1", "nd1", "VSS", "5f"),
    wire_cap("Cw_nd2", "nd2", "VSS", "5f"),
]
