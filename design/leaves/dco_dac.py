# DCO current DAC

from tools.leaf_schematic import nmos, pmos

PORTS = [
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("IBIAS", "inout"),
    ("THERM[62:0]", "in"),
    ("BIN[3:0]", "in"),
    ("OUT", "inout"),
]

NOTES = [
    "DCO current DAC, 6 unary + 4 binary bits\n"
    "VDD 1.08 to 1.32 V, IBIAS 10 uA out of the pin\n"
    "OUT sinks I0 + CODE x I_LSB, 12.6 uA + CODE x 31.0 nA at typical\n"
    "I_LSB = 10 uA / 323, I0 = 405 I_LSB\n"
    "OUT must sit at 0.35 V or more\n"
    "An off cell's current is steered from VDD through its PMOS,\n"
    "so that its switch is held well off and leaks nothing into OUT",
]

DEVICES = [
    # bias and start-up
    pmos("MPB", "IBIAS", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="bias diode, 10 uA"),
    pmos("MPR", "ref", "IBIAS", "VDD", "VDD", w="4u", l="2u", reason="10 uA into the reference"),
    nmos("MSU", "VDD", "start", "ref", "VSS", w="2u", l="0.13u",
         reason="charges the 200 pF of unit gates at power-up"),
    nmos("MSD", "start", "ref", "VSS", "VSS", w="3.2u", l="80u", ng=16,
         reason="one unit cell, 0.495 uA at the final ref,\nso MSU turns off at a fixed share\nof the final current at every corner"),
    pmos("MSP", "start", "IBIAS", "VDD", "VDD", w="0.4u", l="6u", reason="about 0.3 uA pull-up"),

    # reference and unary cells
    nmos("MR", "ref", "ref", "VSS", "VSS", w="64.6u", l="80u", ng=323,
         reason="reference, 20.2 units in one device\nsets the unit to 0.495 uA, so that code 1023\nreaches 2% above 2.89 MHz at ss_hot"),
    nmos("MU[62:0]", "unit[62:0]", "ref", "VSS", "VSS", w="3.2u", l="80u", ng=16,
         reason="unit 16 LSB, sigma(I)/I 0.2%"),
    nmos("MS[62:0]", "OUT", "THERM[62:0]", "unit[62:0]", "VSS", w="0.5u", l="0.13u",
         reason="switch, few mV drop"),
    pmos("MD[62:0]", "unit[62:0]", "THERM[62:0]", "VDD", "VDD", w="0.15u", l="2u",
         reason="steers an off unit's current from VDD, so the\nunit node stays up and the off switch's gate sits\n0.35 V or more below both its ends: it leaks\nnothing into OUT; long and narrow, so that it\nleaks 0.12 nA (0.004 LSB) into an on unit's\nnode at ff, 125 C"),

    # offset current cells
    nmos("MZ", "zero", "ref", "VSS", "VSS", w="81u", l="80u", ng=405,
         reason="I0, 25.3 units in one device\nsets code 0 to 1.26 MHz at ff_cold"),
    nmos("MSZ", "OUT", "VDD", "zero", "VSS", w="12.65u", l="0.13u",
         reason="always on, as wide as 25.3 unit switches\nso I0 sees the units' drain voltage"),

    # binary cells
    nmos("MB3", "lsb3", "ref", "VSS", "VSS", w="1.6u", l="80u", ng=8, reason="8 fingers of a unit"),
    nmos("MSB3", "OUT", "BIN[3]", "lsb3", "VSS", w="0.5u", l="0.13u"),
    pmos("MDB3", "lsb3", "BIN[3]", "VDD", "VDD", w="0.15u", l="2u", reason="steers the off current, as MD"),
    nmos("MB2", "lsb2", "ref", "VSS", "VSS", w="0.8u", l="80u", ng=4, reason="4 fingers of a unit"),
    nmos("MSB2", "OUT", "BIN[2]", "lsb2", "VSS", w="0.5u", l="0.13u"),
    pmos("MDB2", "lsb2", "BIN[2]", "VDD", "VDD", w="0.15u", l="2u", reason="steers the off current, as MD"),
    nmos("MB1", "lsb1", "ref", "VSS", "VSS", w="0.4u", l="80u", ng=2, reason="2 fingers of a unit"),
    nmos("MSB1", "OUT", "BIN[1]", "lsb1", "VSS", w="0.5u", l="0.13u"),
    pmos("MDB1", "lsb1", "BIN[1]", "VDD", "VDD", w="0.15u", l="2u", reason="steers the off current, as MD"),
    nmos("MB0", "lsb0", "ref", "VSS", "VSS", w="0.2u", l="80u", reason="1 finger of a unit"),
    nmos("MSB0", "OUT", "BIN[0]", "lsb0", "VSS", w="0.5u", l="0.13u"),
    pmos("MDB0", "lsb0", "BIN[0]", "VDD", "VDD", w="0.15u", l="2u", reason="steers the off current, as MD"),
]
