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

This is a first cut: every block is transistors on the schematic, nothing is drawn yet, and the figures below come from the schematic. Each figure names its run: `run 1` is the `signoff run signoff/shuri.toml` of 20 December 2026 on commit f65f58b, in which the chain and rejection benches still converted at tt. Rows that are not met are listed, with their reasons, in signoff/pending, which `make test` prints.

| Row of the specification | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, code 0 (dco.f_low_mhz) | at most 1.3 MHz | 1.084 | 0.950 | 0.927 | 1.255 | met |
| Highest frequency, code 1023 (dco.f_high_mhz) | at least 2.89 MHz | 3.419 | 2.907 | 2.920 | 3.978 | met |
| Smallest step (dco.step_min_khz) | at least 0 kHz | 1.99 | 1.62 | 1.70 | 2.32 | met |
| Largest step (dco.step_max_khz) | at most 3 kHz | 2.57 | 2.22 | 2.20 | 2.98 | met |
| Input-referred noise at 2.89 MHz, .noise estimate without folding (noise.input_nv) | at most 4 nV/rtHz | 2.46 | 3.60 | 2.00 | 1.79 | met |
| Integrator differential phase margin (loop.pm_deg) | at least 55 deg | 75.4 | 76.0 | 81.9 | 74.0 | met |
| Lowest common-mode phase margin of the core (loop.cm_pm_deg) | at least 45 deg | 67.0 | 68.3 | 69.5 | 64.6 | met |
| VSW amplifier phase margin, own row (vsw_loop.pm_deg) | at least 45 deg | 51.8 | 55.1 | 56.5 | 49.1 | met |
| Oscillator start-up (startup.start_us) | at most 5 us | 3.89 | over 5.3 | 4.15 | 2.81 | not met at ss_hot |
| CHOP placement, 20 mismatch samples at tt (chop.placement_pct) | at most 0.25% | worst 0.53 | | | | not met |
| Quadrature rejection (rejection.rejection_db) | at least 38 dB | CP square alone reads 329 codes | | | | not run in CI |
| Power during a conversion (chain.power_mw) | at most 2.5 mW | 1.04 in the CP-alone conversion | | | | not run in CI |
| Peak code, peak contrast (chain) | 540 to 660, at least 10 dB | unfinished in run 1; 306 codes 2% below the peak | | | | not run in CI |

All figures are from run 1, on the schematic. The dco rows under mismatch (10 samples at tt) are met in the clean-clone CI run on commit 2e97f3c: at most 1.10 MHz at code 0, at least 3.34 MHz at code 1023, and steps of 1.79 to 2.69 kHz. In run 1 three of those samples did not finish within the bench's 20-minute limit on a machine loaded by the conversions, so the limit is now 45 minutes. The power figure is the mean supply current of the CP-alone conversion of the rejection bench at code 783 (2.890 MHz), times 1.2 V.

A conversion of the whole readout takes about 35 CPU minutes in ngspice, against a budget of 3, so CI runs none: the chain and rejection rows are pending in CI, and `make readout` and `make corners` run them with their results recorded in doc/runs, where run1.rst holds what run 1 converted at tt.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the Icarus co-simulation library, Icarus Verilog, xschem, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make readout` | one conversion at the bench resonator's peak and one 2% above it, at typical on transistors; prints both codes and the contrast |
| `make test` | netlists every leaf, compiles the logic, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make trim` | the CHOP delay trim search at typical, which rewrites design/spice/chop_trim.spice |

`make test` is what CI runs (`.ci/run`, which also installs what the project uses). A clean clone's `.ci/run` on commit 2e97f3c took 41 minutes 42 seconds of wall time and 249 CPU minutes on 8 cores and ended with SIGNOFF OPEN (16 of 29 specification items met, the rest pending), against an aim of 30 minutes; the dco bench's ten mismatch samples and its four corners take most of it.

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
