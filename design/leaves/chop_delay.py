# CHOP delay line

from tools.leaf_schematic import nmos, pmos, rppd, cap_cmim, wire_cap

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IN", "in"),
    ("DLY[3:0]", "in"),
    ("CHOP", "out"),
    ("CHOPB", "out"),
]

NOTES = [
    "CHOP delay, two equal rppd and cap_cmim stages, DLY[3:0] adds binary-weighted capacitors to both\n"
    "about 0.24 ns a code at typical, 0.14 ns from code 0 to 1, about 0.5 ns at code 0 from IN to CHOP\n"
    "the first receiver drives the second stage, so the stages see opposite edges\n"
    "and rising and falling delays match\n"
    "CHOP and CHOPB drive 100 fF each",
]

def stage(index, driver, node, out):
    # resistor, capacitor bank and receiver of one RC stage
    first = index == 1
    devices = [
        rppd(f"RD{index}", driver, node, w="2e-6", l="7e-6",
             reason="0.9 k, about 0.24 ns a code with the 73 fF unit" if first else ""),
        pmos(f"MPR{index}", out, node, "VDD", "VDD", w="4u" if first else "1u", l="0.13u",
             reason="receiver, drives the second stage" if first else "receiver, threshold near VDD / 2"),
        nmos(f"MNR{index}", out, node, "VSS", "VSS", w="2u" if first else "0.5u", l="0.13u"),
    ]

    # binary capacitor bank
    for bit in range(4):
        scale = 2 ** bit
        top = f"c{index}_{bit}"
        side = f"{7 * scale ** 0.5:.2f}e-6"
        devices += [
            nmos(f"MNS{index}_{bit}", node, f"DLY[{bit}]", top, "VSS", w=f"{0.5 * scale:g}u", l="0.13u",
                 reason="switch scaled with its capacitor" if first and bit == 0 else ""),
            pmos(f"MPS{index}_{bit}", node, f"dlyb{bit}", top, "VDD", w=f"{1 * scale:g}u", l="0.13u"),
            nmos(f"MNP{index}_{bit}", top, f"dlyb{bit}", "VSS", "VSS", w="0.3u", l="0.13u",
                 reason="parks the unused capacitor at VSS" if first and bit == 0 else ""),
            cap_cmim(f"C{index}_{bit}", top, "VSS", w=side, l=side,
                     reason=f"{scale} x 73 fF" if first else ""),
        ]
    devices.append(wire_cap(f"Cw_{node}", node, "VSS", "5f", reason="wire estimate" if first else ""))
    devices.append(wire_cap(f"Cw_{out}", out, "VSS", "5f"))
    return devices


DEVICES = [
    # select complements
    pmos("MPB0", "dlyb0", "DLY[0]", "VDD", "VDD", w="0.6u", l="0.13u", reason="select complement"),
    nmos("MNB0", "dlyb0", "DLY[0]", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPB1", "dlyb1", "DLY[1]", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNB1", "dlyb1", "DLY[1]", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPB2", "dlyb2", "DLY[2]", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNB2", "dlyb2", "DLY[2]", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPB3", "dlyb3", "DLY[3]", "VDD", "VDD", w="0.6u", l="0.13u"),
    nmos("MNB3", "dlyb3", "DLY[3]", "VSS", "VSS", w="0.3u", l="0.13u"),

    # input driver
    pmos("MPD", "d1", "IN", "VDD", "VDD", w="4u", l="0.13u", reason="driver, a few hundred ohm against the 0.9 k"),
    nmos("MND", "d1", "IN", "VSS", "VSS", w="2u", l="0.13u"),
    wire_cap("Cw_d1", "d1", "VSS", "5f", reason="wire estimate"),

    # two RC stages of opposite polarity
    *stage(1, "d1", "r1", "s1"),
    *stage(2, "s1", "r2", "s2"),

    # output buffers
    pmos("MPO1", "CHOP", "s2", "VDD", "VDD", w="4u", l="0.13u", reason="output buffers, 100 fF each"),
    nmos("MNO1", "CHOP", "s2", "VSS", "VSS", w="2u", l="0.13u"),
    pmos("MPO2", "ob", "s2", "VDD", "VDD", w="1u", l="0.13u"),
    nmos("MNO2", "ob", "s2", "VSS", "VSS", w="0.5u", l="0.13u"),
    pmos("MPO3", "CHOPB", "ob", "VDD", "VDD", w="4u", l="0.13u"),
    nmos("MNO3", "CHOPB", "ob", "VSS", "VSS", w="2u", l="0.13u"),
    wire_cap("Cw_ob", "ob", "VSS", "5f", reason="wire estimate"),
]
