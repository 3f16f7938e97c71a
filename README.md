# SHURI

SHURI is a synchronous phase-nulling readout for a capacitively coupled thin-film MEMS bridge resonator, on IHP SG13G2 with sg13_lv devices at 1.2 V. It drives the resonator with a 0.62 Vpp triangle, amplifies the current that returns across a 100 ohm read resistor, and integrates it for 16 periods of a CHOP signal that toggles where the triangle crosses its mid-level. The 1 pF feedthrough turns the triangle into a square in quadrature with CHOP, which integrates to zero, while the motional current at resonance integrates to a charge. A dual-slope discharge converts that charge to an 11-bit magnitude and a sign, so a sweep of the oscillator's 10-bit code finds the resonator's peak behind a feedthrough that hides it from a network analyzer.

The technique is the one of "A System Based on Capacitive Interfacing of CMOS With Post-Processed Thin-Film MEMS Resonators Employing Synchronous Readout for Parasitic Nulling" (L. Huang et al., IEEE Journal of Solid-State Circuits, 2015), Section IV, moved to this kit. The integration capacitor shrinks from 500 pF to 5 pF of cap_cmim on each side of a fully differential integrator, and the window is 16 CHOP periods.

```
              bench                                     SHURI (one 1.2 V supply)
 +--------------------------------+   +------------------------------------------------------------+
 | plate 15p   resonator    plate |   |  input_amp          transconductor         integrator       |
 | VSW --||--+-- CP --+--||-- VIN-+---+-> RREAD -> CS x8 --> AC couple -> Gm --> commutator --> Cint  |
 |           +RM-LM-CM+           |   |   |         rppd                         ^    ^   +-> ZC      |
 | VRET 1u, IREF, VRH, VRL,       |   |   VRET                       CHOP -------+    |   discharge   |
 | CLK 100 MHz, RST_N, START,     |   |                                          EN   |   (I_DIS +/-) |
 | CODE, DLY                      |   |  oscillator: dco_dac -> osc_ramp -> vsw_amp (C_T feedback)    |
 +--------------------------------+   |     VSW -> osc_comparator hi/lo -> osc_latch -> osc_ramp      |
                                      |     VSW -> osc_comparator mid -> chop_delay -> CHOP           |
                                      |  readout_ctrl (SystemVerilog): settle, window, sign, 11-bit    |
                                      |     counter, DAC decoder -> RESULT[10:0], SIGN, OVF, READY     |
                                      +------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the Icarus co-simulation library, Icarus Verilog, xschem, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make readout` | one conversion at the bench resonator's peak and one 2% above it, at typical on transistors; prints both codes and the contrast |
| `make test` | netlists every leaf, compiles the logic, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make trim` | the CHOP delay trim search at typical, which rewrites design/spice/chop_trim.spice |

`make test` is what CI runs (`.ci/run`, which also installs what the project uses).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/xschem | leaf schematics, with the reason for each size beside the device |
| design/spice | the hand-written levels above the leaves (oscillator, core, shuri) and the held CHOP delay code |
| rtl | readout_ctrl.sv, the conversion control and DAC decoder |
| benches | ngspice decks and the command benches, with their signoff fragments |
| shuri | the Python package: measurements of contrast, rejection, frequency steps and CHOP placement, and the bench resonator |
| tests | pytest cases |
| signoff | shuri.toml, the copied locked limits and the pending list |
| doc | design review, design notes |
