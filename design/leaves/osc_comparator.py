# Oscillator comparator

from tools.leaf_schematic import nmos, pmos, rppd

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("VBN", "in"),
    ("INP", "in"),
    ("INM", "in"),
    ("OUT", "out"),
]

NOTES = [
    "Continuous comparator, two resistor-loaded NMOS stages and a mirror stage\n"
    "VDD 1.08 to 1.32 V, about 36 uA, input 0.35 to 1.0 V at 1.08 V and -40 C\n"
    "gain about 60 before the mirror stage, OUT high when INP > INM",
]

DEVICES = [
    # first stage
    nmos("MN0", "t1", "VBN", "VSS", "VSS", w="3.2u", l="2u", reason="tail 16 uA"),
    nmos("MN1", "a1", "INP", "t1", "VSS", w="16u", l="1u", reason="pair offset about 1.4 mV"),
    nmos("MN2", "a2", "INM", "t1", "VSS", w="16u", l="1u"),
    rppd("R1", "VDD", "a1", w="0.5e-6", l="48e-6", reason="0.2 V drop, gain 6"),
    rppd("R2", "VDD", "a2", w="0.5e-6", l="48e-6"),

    # second stage
    nmos("MN3", "t2", "VBN", "VSS", "VSS", w="2u", l="2u", reason="tail 10 uA"),
    nmos("MN4", "b1", "a2", "t2", "VSS", w="4u", l="0.5u", reason="second stage"),
    nmos("MN5", "b2", "a1", "t2", "VSS", w="4u", l="0.5u"),
    rppd("R3", "VDD", "b1", w="0.5e-6", l="135e-6", reason="0.35 V drop, gain 10"),
    rppd("R4", "VDD", "b2", w="0.5e-6", l="135e-6"),

    # mirror stage
    nmos("MN6", "t3", "VBN", "VSS", "VSS", w="2u", l="2u", reason="tail 10 uA"),
    nmos("MN7", "cm", "b2", "t3", "VSS", w="2u", l="0.5u", reason="to single ended"),
    nmos("MN8", "x", "b1", "t3", "VSS", w="2u", l="0.5u"),
    pmos("MP1", "cm", "cm", "VDD", "VDD", w="2u", l="0.5u", reason="mirror"),
    pmos("MP2", "x", "cm", "VDD", "VDD", w="2u", l="0.5u"),

    # output inverters
    pmos("MPI1", "y", "x", "VDD", "VDD", w="0.6u", l="0.13u", reason="restores the edge"),
    nmos("MNI1", "y", "x", "VSS", "VSS", w="0.3u", l="0.13u"),
    pmos("MPI2", "OUT", "y", "VDD", "VDD", w="1u", l="0.13u", reason="drives the latch"),
    nmos("MNI2", "OUT", "y", "VSS", "VSS", w="0.5u", l="0.13u"),
]
