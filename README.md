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

Every block is transistors on the schematic and nothing is drawn yet, so every figure below comes from the schematic. `run 8` is the clean-clone `.ci/run` of 21 December 2026 on commit f15b225, which ran every bench at the four corners of the specification, the chain and rejection benches included, and ended SIGNOFF OPEN with 26 of 34 specification items met. `run 6` (commit b38b8ef) is the run before the ramp's steering and the amplifier's feed changed. The pending rows in signoff/pending name what is not met and why, and `make test` prints them.

| Row of the specification | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, code 0 (dco.f_low_mhz) | at most 1.3 MHz | 1.077 | 0.940 | 0.918 | 1.249 | met |
| Highest frequency, code 1023 (dco.f_high_mhz) | at least 2.89 MHz | 3.596 | 3.042 | 3.056 | 4.192 | met |
| Smallest step (dco.step_min_khz) | at least 0 kHz | 2.39 | 1.93 | 2.00 | 2.80 | met |
| Largest step (dco.step_max_khz) | at most 3 kHz | 2.53 | 2.18 | 2.17 | 2.94 | met |
| dco rows under mismatch, 10 samples at tt | as above | 1.051 to 1.106 MHz at code 0, 3.533 to 3.685 MHz at code 1023, steps 2.07 to 2.83 kHz | | | | met |
| Input-referred noise, .noise estimate without folding (noise.input_nv) | at most 4 nV/rtHz | 2.46 | 3.60 | 2.00 | 1.79 | met |
| Integrator differential phase margin (loop.pm_deg) | at least 55 deg | 75.4 | 76.0 | 81.9 | 74.0 | met |
| Lowest common-mode phase margin of the core (loop.cm_pm_deg) | at least 45 deg | 67.0 | 68.3 | 69.5 | 64.6 | met |
| VSW amplifier phase margin, own row (vsw_loop.pm_deg) | at least 45 deg | 50.2 | 53.4 | 54.8 | 47.6 | met |
| Oscillator start-up (startup.start_us) | at most 5 us | 1.01 | 2.26 | 2.55 | 0.67 | met |
| VSW swing, own row (dco.swing_vpp) | 0.6076 to 0.6324 V | 0.615 | 0.632 | 0.615 | 0.611 | met |
| Spike across RREAD at a turn over the CP square, own row (dco.spike_ratio) | at most 1 | 1.06 | 1.38 | 1.34 | 1.38 | not met |
| CHOP placement, 20 mismatch samples at tt (chop.placement_pct) | at most 0.25% | worst 0.518, 7 samples outside | | | | not met |
| Peak contrast (chain.contrast_db) | at least 10 dB | 38.6 | 18.0 | 42.4 | 36.8 | met |
| Peak code (chain.peak_code) | 300 to 1500 | 597 | 494 | 790 | 554 | met |
| Peak code at tt (chain.peak_code) | 540 to 660 | 597 (reads -597) | | | | met |
| Codes 2% below and above the peak (chain) | | +7, -1 | +62, +57 | +3, -6 | -1, -8 | |
| Power during a conversion at tt (chain.power_mw) | at most 2.5 mW | 1.30 | | | | met |
| Period drift over the window, own row (chain.drift_pct) | at most 0.05% | 0.0020 | 0.0009 | 0.0024 | 0.0017 | met |
| Motional current against its phasor, own row (chain.motional_error_pct) | at most 5% | 0.62 | 0.48 | 0.70 | 1.80 | met |
| Quadrature rejection (rejection.rejection_db) | at least 38 dB | 64.0 | 43.8 | 72.8 | 71.6 | met |
| CP square alone, residue at the held delay code (rejection.residue_code) | | +7 | +47 | +4 | -4 | |

The peak code at ff_cold reads 554 against 618 in run 6: one code moves the oscillator by about 0.1% there, and the code nearest 2.89 MHz ran at 2.88855 MHz in the window, about a third of the resonance's half bandwidth below it.

The quadrature rejection stretch row (46 dB) misses at ss_hot, where the CP square alone leaves +47 codes with the delay code held from tt. The same residue sets the codes 2% off the peak there (+62 and +57), so ss_hot has the lowest contrast, 18.0 dB against 10.

The DAC's unit current is 4% above its first cut, so that the conversion 2% above 2.89 MHz lies within the codes at the slow corners: the search puts it at code 1008 at ss_hot and 995 at ss_cold (run 8). The price is the step at ff_cold, 2.94 kHz against 3.

Every conversion holds its oscillator within 0.0025% from the first four periods of the window to the last four, and starts the resonator from the steady state that VSW's own harmonics give, taken from the code search's run of the same deck. The motional current's fundamental then stays within 1.8% of its phasor at every corner, 2% off the peak as well.

`make readout` on commit 2f875f7, before the ramp's steering changed, printed a peak code of -607, -4 at 2% above the peak and a contrast of 43.6 dB, the same conversions as run 6's at tt.

The peak conversion at tt (run 8) holds VSW, CHOP and the motional current steady from the start, and the period drifts by 0.0004% through the window. VOD falls by about 80 mV over the window and the discharge brings it back to zero in 597 clocks:

![Peak conversion at tt](doc/peak_conversion.png)

Demodulated with CHOP over the window, VIN - VRET reads +3.43 uV at the peak and -14.83 uV for the CP square alone (run 8), so the motional part is about 18.3 uV. The in-phase square of the rejection bench gives about 29.5 codes a microvolt at tt (-178 codes for 6.04 uV in run 5), which predicts about 540 codes for the motional part against the 604 measured (-597 less the CP residue of +7), 11% apart. The in-phase figure carries up to 0.5 uV of the turn spikes, about 8%, and the rest of the gap is not explained yet.

## Cost of a conversion

A conversion runs the whole readout and the co-simulated logic from the resonator's steady state to READY at reltol=1e-4, with gear's second order rule and a 0.7 ns largest step (0.5 ns at ff_cold, where the edges are fastest). A looser tolerance moves the oscillator's period, which the resonance's 0.14% half bandwidth cannot take, and the trapezoidal rule stopped at comparator edges (see the design notes). The figures below are from ngspice's `rusage all`.

| Run | Time points | Iterations | CPU |
|---|---|---|---|
| floor: the idle readout for 1 us with the bench clock, tt, one run on a lightly loaded machine | 2,715 | 9,238 | 19 s, 17 s of it device load |
| code search, idle readout for 1.25 us (run 6) | 3,360 to 3,930 | 11,400 to 13,800 | |
| conversion 2% off the peak, READY at 7.5 us (run 6) | 24,000 to 29,000 | 84,000 to 96,000 | 176 to 180 s for the same conversions at tt run alone on a lightly loaded machine |
| conversion at the peak, tt, READY at 12.9 us (run 6) | 108,874 | 378,045 | 747 s for run 6's deck at tt run alone on a lightly loaded machine |

Through the window a conversion costs about what the floor does, about 2,400 points a microsecond. In the discharge the zero-cross latch is strobed every clock and each strobe costs about 100 points, so a conversion at the peak costs about four times one off it. The aim of 3 CPU-minutes a conversion is met off the peak and not at it (pending row conversion_time).

A conversion can still stop with a collapsed time step, and the bench then runs it again at another largest step and prints the stop. In run 6 two of the twenty conversions stopped once, both at ff_cold and inside the window, and both read at 0.5 ns, which is where ff_cold now starts. Run 8 had no stop.

Run 6 took 20 minutes 19 seconds of wall time and 154.6 CPU-minutes (user and system time of `.ci/run`) on 8 cores, with both reruns, against a budget of 30 minutes and 200 CPU-minutes. Run 8, on the final commit and with no rerun, took 31 minutes 44 seconds and 248.1 CPU-minutes, over both. Its decks are 1 to 7% larger in iterations than run 6's (about 40 more transistors in osc_ramp, the in-phase square back at 0.05 uA, ff_cold at 0.5 ns), but each iteration took about twice the CPU time: the search run at tt spent 32 s of device load on 11,456 iterations in run 6 and 71 s on 12,231 in run 8, and the 2%-below conversion at tt 454 s on 85,803 and 965 s on 91,473. Run 7 (commit 12aed4e, identical iterations to run 6) shows the same factor, and the same search deck of run 6, run alone afterwards, took 22 s. The machine ran the same work at about half speed in runs 7 and 8, so at run 6's speed run 8 would take at most about 165 CPU-minutes (run 6's 154.6 scaled by the larger decks). The budget is therefore met only on a machine as fast as run 6's, and CI has no margin for a slower one (pending row ci_time). Run 5, with the zero-cross strobe gated in the kit's cells and four reruns, took 29 minutes 22 seconds and 203.8 CPU-minutes and ended SIGNOFF FAIL, because one dco and one chop mismatch run stopped with a collapsed step at a turn. Those benches now run at 0.7 ns, and the dco bench reruns a stopped run at 0.5 ns.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the Icarus co-simulation library, Icarus Verilog, xschem, Python 3 with NumPy, matplotlib and pytest, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make readout` | one conversion at the bench resonator's peak and one 2% above it, at typical on transistors; prints both codes and the contrast |
| `make test` | netlists every leaf, compiles the logic, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make trim` | the CHOP delay trim search at typical, which rewrites design/spice/chop_trim.spice |

`make test` is what CI runs (`.ci/run`, which also installs what the project uses).

A conversion is a plain deck, benches/conversion.sp, which holds the readout, the bench sources, the logic's co-simulation and the measures. benches/conversion.py writes a short top file for each run with the corner's models, the cells and the run's parameters (the code, the held delay code, the resonator and its start state), and runs it in a folder of its own. Every conversion starts from the resonator's steady state at the frequency that the code search measured in the same deck, with the DAC at its code from the operating point on. To look at a conversion, plot its record with `python3 tools/plot_conversion.py FOLDER/conversion.txt out.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/xschem | leaf schematics, with the reason for each size beside the device |
| design/spice | the hand-written levels above the leaves (oscillator, core, shuri) and the held CHOP delay code |
| rtl | readout_ctrl.sv, the conversion control and DAC decoder |
| benches | ngspice decks and the command benches, with their signoff fragments |
| shuri | the Python package: measurements of contrast, rejection, frequency steps and CHOP placement, and the bench resonator |
| tests | pytest cases |
| tools | the leaf schematic writer and the conversion plot |
| signoff | shuri.toml, the copied locked limits and the pending list |
| doc | design review, design notes, the peak conversion's plot, records of runs |
