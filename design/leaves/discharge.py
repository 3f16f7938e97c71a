# Discharge

from tools.leaf_schematic import cap_cmim, nmos, pmos, rhigh, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("CLK", "in"),
    ("IOP", "inout"),
    ("ION", "inout"),
    ("VOP", "in"),
    ("VON", "in"),
    ("DIS", "in"),
    ("POL", "in"),
    ("RST", "in"),
    ("ZC", "out"),
]

NOTES = [
    "Discharge",
    "VDD 1.08 to 1.32 V, about 51 uA at typical, IBIAS 10 uA out of the pin\n"
    "I_DIS = IBIAS / 300 (33 nA) into IOP and out of ION with DIS and POL high, reversed with POL low,\n"
    "parked on ndump with DIS low. IOP and ION at 0.35 V (virtual ground of the integrator)\n"
    "ZC: preamplifier (gain 6.5, VOP and VON from 0.4 to 0.8 V), offset stored on CAZP and CAZN while RST is high,\n"
    "cascoded isolation stage (gain 5) and a latch strobed on CLK rising, high when VOP > VON",
]

DEVICES = [
    # discharge current reference
    pmos("MPBIAS", "IBIAS", "IBIAS", "VDD", "VDD", w="20u", l="2u", ng=10,
         reason="ten 1 uA fingers of MPSTEP's size\npin above 0.45 V"),
    pmos("MPSTEP", "ncascode", "IBIAS", "VDD", "VDD", w="2u", l="2u", reason="one unit, 1 uA"),
    rhigh("RCASCODE", "ncascode", "nstep", w="0.5u", l="85u",
          reason="0.27 V at 1 uA, holds the\nMNCOPY drain near 0.3 V"),
    nmos("MNSTEP", "nstep", "nstep", "VSS", "VSS", w="18u", l="32u", ng=30,
         reason="30 fingers of 33 nA, each the size of MNSINK\nsets the peak near code 600\nmoderate inversion, L for matching"),
    nmos("MNSINK", "nsink", "nstep", "VSS", "VSS", w="0.6u", l="32u", reason="I_DIS sink, one unit"),
    nmos("MNCOPY", "ncopy_low", "nstep", "VSS", "VSS", w="0.6u", l="32u", reason="I_DIS for the source side"),
    nmos("MNCOPYC", "ncopy", "ncascode", "ncopy_low", "VSS", w="0.3u", l="4u",
         reason="holds MNCOPY at the VDS of MNSINK"),
    pmos("MPCOPY", "ncopy", "ncopy", "VDD", "VDD", w="0.6u", l="32u", reason="I_DIS diode"),
    pmos("MPSOURCE", "nsource", "ncopy", "VDD", "VDD", w="0.6u", l="32u",
         reason="I_DIS source, 1:1 with MPCOPY"),

    # polarity switches and dump
    nmos("MSPOSP", "nsource", "di_pos", "IOP", "VSS", w="0.15u", l="0.13u",
         reason="minimum switches\nkeep injected charge small"),
    nmos("MSPOSN", "ION", "di_pos", "nsink", "VSS", w="0.15u", l="0.13u"),
    nmos("MSNEGP", "nsource", "di_neg", "ION", "VSS", w="0.15u", l="0.13u"),
    nmos("MSNEGN", "IOP", "di_neg", "nsink", "VSS", w="0.15u", l="0.13u"),
    nmos("MSDUMPP", "nsource", "di_dis_b", "ndump", "VSS", w="0.15u", l="0.13u",
         reason="idle I_DIS goes to ndump"),
    nmos("MSDUMPN", "ndump", "di_dis_b", "nsink", "VSS", w="0.15u", l="0.13u"),
    rhigh("RDUMPTOP", "VDD", "ndump", w="0.5u", l="96u",
          reason="ndump near 0.35 V,\nclose to the IOP/ION level"),
    rhigh("RDUMPBOT", "ndump", "VSS", w="0.5u", l="39u", reason="3 uA divider"),

    # switch drive logic
    pmos("MPDIS", "di_dis_b", "DIS", "VDD", "VDD", w="0.6u", l="0.13u", reason="switch drive, minimum size"),
    nmos("MNDIS", "di_dis_b", "DIS", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPPOL", "di_pol_b", "POL", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNPOL", "di_pol_b", "POL", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPPOSA", "di_pos_b", "DIS", "VDD", "VDD", w="0.6u", l="0.13u"),
    pmos("MPPOSB", "di_pos_b", "POL", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNPOSA", "di_pos_b", "DIS", "di_pos_mid", "VSS", w="0.6u", l="0.13u"),
    nmos("MNPOSB", "di_pos_mid", "POL", "VSS", "VSS", w="0.6u", l="0.13u"),
    pmos("MPPOS", "di_pos", "di_pos_b", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNPOS", "di_pos", "di_pos_b", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPNEGA", "di_neg_b", "DIS", "VDD", "VDD", w="0.6u", l="0.13u"),
    pmos("MPNEGB", "di_neg_b", "di_pol_b", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNNEGA", "di_neg_b", "DIS", "di_neg_mid", "VSS", w="0.6u", l="0.13u"),
    nmos("MNNEGB", "di_neg_mid", "di_pol_b", "VSS", "VSS", w="0.6u", l="0.13u"),
    pmos("MPNEG", "di_neg", "di_neg_b", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNNEG", "di_neg", "di_neg_b", "VSS", "VSS", w="0.3u", l="0.13u"),

    # zero-crossing preamplifier
    pmos("MPTAIL[3:0]", "ntail", "IBIAS", "VDD", "VDD", w="2u", l="2u", reason="4 uA for the preamplifier"),
    nmos("MNTAILREF", "ntail", "ntail", "VSS", "VSS", w="10u", l="0.5u",
         reason="wide, tail VDsat below 0.1 V"),
    nmos("MNTAIL[1:0]", "ncommon", "ntail", "VSS", "VSS", w="10u", l="0.5u", reason="preamplifier tail, 8 uA"),
    nmos("MNPREP", "pre_n", "VOP", "ncommon", "VSS", w="6u", l="1u", ng=2,
         reason="weak inversion for gain, works\ndown to 0.4 V common mode"),
    nmos("MNPREN", "pre_p", "VON", "ncommon", "VSS", w="6u", l="1u", ng=2),
    rhigh("RPREP", "VDD", "pre_p", w="0.5u", l="32u", reason="100 k, gain 6.5 at 4 uA,\nsettles CAZP in 200 ns"),
    rhigh("RPREN", "VDD", "pre_n", w="0.5u", l="32u"),

    # offset storage while RST is high
    pmos("MPAZ", "az_b", "RST", "VDD", "VDD", w="0.6u", l="0.13u", reason="switch drive, minimum size"),
    nmos("MNAZ", "az_b", "RST", "VSS", "VSS", w="0.3u", l="0.13u"),
    cap_cmim("CAZP", "pre_p", "az_p", w="10u", l="10u",
             reason="150 fF, kT/C and switch charge\nunder 0.05 mV at the input"),
    cap_cmim("CAZN", "pre_n", "az_n", w="10u", l="10u"),
    pmos("MSAZP", "az_p", "az_b", "vref", "VDD", w="0.5u", l="0.13u",
         reason="60 k at ss_cold, settles\nwithin the 200 ns of reset"),
    pmos("MSAZN", "az_n", "az_b", "vref", "VDD", w="0.5u", l="0.13u"),
    rhigh("RREFTOP", "VDD", "vref", w="0.5u", l="88u", reason="vref at 0.6 VDD, where\nthe PMOS switches conduct"),
    rhigh("RREFBOT", "vref", "VSS", w="0.5u", l="132u", reason="2 uA divider"),

    # isolation stage between preamplifier and latch
    nmos("MNTAIL2[1:0]", "ncommon2", "ntail", "VSS", "VSS", w="10u", l="0.5u", reason="8 uA, two copies of MNTAIL"),
    nmos("MNAMPP", "cas_n", "az_p", "ncommon2", "VSS", w="8u", l="1u", ng=2,
         reason="8 um2 for 2 mV offset,\ndivided by the preamplifier's gain"),
    nmos("MNAMPN", "cas_p", "az_n", "ncommon2", "VSS", w="8u", l="1u", ng=2),
    nmos("MNCASP", "amp_n", "VDD", "cas_n", "VSS", w="4u", l="0.5u",
         reason="cascode, keeps the latch kick\noff the storage nodes"),
    nmos("MNCASN", "amp_p", "VDD", "cas_p", "VSS", w="4u", l="0.5u"),
    rhigh("RAMPP", "VDD", "amp_p", w="0.5u", l="16u", reason="65 k, gain 5, low enough\nfor the latch kick to recover"),
    rhigh("RAMPN", "VDD", "amp_n", w="0.5u", l="16u"),

    # strobed latch
    nmos("MNLATCH", "sa_tail", "CLK", "VSS", "VSS", w="1u", l="0.13u", reason="strobe on CLK rising"),
    nmos("MNLATP", "sa_x", "amp_p", "sa_tail", "VSS", w="4u", l="0.4u",
         reason="latch input pair, 4 mV offset\ndivided by both gains"),
    nmos("MNLATN", "sa_y", "amp_n", "sa_tail", "VSS", w="4u", l="0.4u"),
    nmos("MNCROSSX", "do_set_b", "do_reset_b", "sa_x", "VSS", w="2u", l="0.26u",
         reason="regeneration, sized up for matching,\nthe latch offset set the residual"),
    nmos("MNCROSSY", "do_reset_b", "do_set_b", "sa_y", "VSS", w="2u", l="0.26u"),
    pmos("MPCROSSX", "do_set_b", "do_reset_b", "VDD", "VDD", w="2u", l="0.26u"),
    pmos("MPCROSSY", "do_reset_b", "do_set_b", "VDD", "VDD", w="2u", l="0.26u"),
    pmos("MPPRECHX", "do_set_b", "CLK", "VDD", "VDD", w="0.3u", l="0.13u",
         reason="precharge while CLK is low"),
    pmos("MPPRECHY", "do_reset_b", "CLK", "VDD", "VDD", w="0.3u", l="0.13u"),
    pmos("MPPRECHSX", "sa_x", "CLK", "VDD", "VDD", w="0.3u", l="0.13u"),
    pmos("MPPRECHSY", "sa_y", "CLK", "VDD", "VDD", w="0.3u", l="0.13u"),

    # set and reset inverters
    pmos("MPSET", "do_set", "do_set_b", "VDD", "VDD", w="0.6u", l="0.13u",
         reason="equal latch loads\nwhatever the held state"),
    nmos("MNSET", "do_set", "do_set_b", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPRESET", "do_reset", "do_reset_b", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNRESET", "do_reset", "do_reset_b", "VSS", "VSS", w="0.3u", l="0.13u"),

    # hold latch
    pmos("MPHOLDQA", "do_q_mid", "do_reset", "VDD", "VDD", w="1.2u", l="0.13u",
         reason="holds ZC until the next rising edge"),
    pmos("MPHOLDQB", "do_q", "do_q_b", "do_q_mid", "VDD", w="1.2u", l="0.13u"),
    nmos("MNHOLDQA", "do_q", "do_reset", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNHOLDQB", "do_q", "do_q_b", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPHOLDQBA", "do_q_b_mid", "do_set", "VDD", "VDD", w="1.2u", l="0.13u"),
    pmos("MPHOLDQBB", "do_q_b", "do_q", "do_q_b_mid", "VDD", w="1.2u", l="0.13u"),
    nmos("MNHOLDQBA", "do_q_b", "do_set", "VSS", "VSS", w="0.3u", l="0.13u"),
    nmos("MNHOLDQBB", "do_q_b", "do_q", "VSS", "VSS", w="0.3u", l="0.13u"),

    # output buffer
    pmos("MPZC", "ZC", "do_q_b", "VDD", "VDD", w="0.6u", l="0.13u", reason="output buffer"),
    nmos("MNZC", "ZC", "do_q_b", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPDUMMY", "do_dummy", "do_q", "VDD", "VDD", w="0.6u", l="0.13u", reason="balances the latch load"),
    nmos("MNDUMMY", "do_dummy", "do_q", "VSS", "VSS", w="0.3u", l="0.13u"),

    # wire loads
    wire_cap("Cw_pre_p", "pre_p", "VSS", "5f", reason="wire estimate, 5 fF a node"),
    wire_cap("Cw_pre_n", "pre_n", "VSS", "5f"),
    wire_cap("Cw_ncommon", "ncommon", "VSS", "5f"),
    wire_cap("Cw_az_b", "az_b", "VSS", "5f"),
    wire_cap("Cw_az_p", "az_p", "VSS", "5f"),
    wire_cap("Cw_az_n", "az_n", "VSS", "5f"),
    wire_cap("Cw_vref", "vref", "VSS", "5f"),
    wire_cap("Cw_ncommon2", "ncommon2", "VSS", "5f"),
    wire_cap("Cw_cas_p", "cas_p", "VSS", "5f"),
    wire_cap("Cw_cas_n", "cas_n", "VSS", "5f"),
    wire_cap("Cw_amp_p", "amp_p", "VSS", "5f"),
    wire_cap("Cw_amp_n", "amp_n", "VSS", "5f"),
    wire_cap("Cw_sa_tail", "sa_tail", "VSS", "5f"),
    wire_cap("Cw_sa_x", "sa_x", "VSS", "5f"),
    wire_cap("Cw_sa_y", "sa_y", "VSS", "5f"),
    wire_cap("Cw_do_set_b", "do_set_b", "VSS", "5f"),
    wire_cap("Cw_do_reset_b", "do_reset_b", "VSS", "5f"),
    wire_cap("Cw_do_set", "do_set", "VSS", "5f"),
    wire_cap("Cw_do_reset", "do_reset", "VSS", "5f"),
    wire_cap("Cw_do_q", "do_q", "VSS", "5f"),
    wire_cap("Cw_do_q_b", "do_q_b", "VSS", "5f"),
    wire_cap("Cw_do_q_mid", "do_q_mid", "VSS", "5f"),
    wire_cap("Cw_do_q_b_mid", "do_q_b_mid", "VSS", "5f"),
    wire_cap("Cw_do_dummy", "do_dummy", "VSS", "5f"),
]
