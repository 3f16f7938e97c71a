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

The bench connects the readout as below. Every figure in this README assumes these levels and sources, and the window comparators' input range was chosen for VRH and VRL at these levels: other levels give another swing, frequency plan and CP square than the figures assume.

| Pin | Connection |
|---|---|
| VDD | 1.08 to 1.32 V, 1.2 V typical |
| VRH | 0.84 V from a low-impedance source, through at most 10 ohm, with 100 nF to VSS (the conversion bench: 10 ohm; the oscillator benches: 1 kohm, which the comparators' inputs draw no current through) |
| VRL | 0.22 V, connected as VRH |
| IREF | 10 uA into the pin |
| VRET | 1 uF to VSS. After power-up the input amplifier's replica charges it with 10 uA, so wait at least 1 uF x VRET / 10 uA, 27 to 38 ms for VRET's design range of 0.27 to 0.38 V, and longer while the replica settles, before a conversion reads the resonator; the start-up row in the results is the oscillator's alone |
| CLK | 100 MHz |

## Results

Every block is transistors on the schematic and nothing is drawn yet, so every figure below comes from the schematic. `run 15` is the `.ci/run` of 22 December 2026 on commit 7865d45, in a clean clone with an empty HOME and nothing beside it. It ran every bench of signoff/shuri.toml at the four corners of the specification, which ended SIGNOFF OPEN with 26 of 36 specification items met, and the dco bench of signoff/ff_hot.toml at ff and 125 C at 1.32 and 1.08 V, which ended SIGNOFF PASS. `run 16`, the same on commit a645c87, whose dco bench calls one helper where run 15's repeated its steps, read every figure and iteration count of run 15 again. The pending rows in signoff/pending name what is not met and why, and `make test` prints them.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, code 0 (dco.f_low_mhz) | at most 1.3 MHz | 1.084 | 0.945 | 0.920 | 1.260 | met |
| Highest frequency, code 1023 (dco.f_high_mhz) | at least 2.89 MHz | 3.596 | 3.042 | 3.056 | 4.192 | met |
| Smallest step (dco.step_min_khz) | at least 0 kHz | 2.36 | 1.92 | 2.00 | 2.76 | met |
| Largest step (dco.step_max_khz) | at most 3 kHz | 2.54 | 2.19 | 2.17 | 2.96 | met |
| dco rows under mismatch, 10 samples at tt | as above | 1.053 to 1.104 MHz at code 0, 3.509 to 3.642 MHz at code 1023, steps 2.04 to 2.75 kHz | | | | met |
| dco rows at ff and 125 C, 1.32 and 1.08 V, own configuration (signoff/ff_hot.toml) | as above | code 0 1.247 and 1.181 MHz, code 1023 4.055 and 3.757 MHz, steps 2.60 to 2.88 and 2.33 to 2.72 kHz | | | | met |
| Input-referred noise, .noise estimate without folding (noise.input_nv) | at most 4 nV/rtHz | 2.45 | 3.58 | 2.00 | 1.79 | met |
| Integrator differential phase margin (loop.pm_deg) | at least 55 deg | 74.8 | 75.6 | 81.3 | 73.3 | met |
| Lowest common-mode phase margin of the core (loop.cm_pm_deg) | at least 45 deg | 66.7 | 67.9 | 69.1 | 64.2 | met |
| VSW amplifier phase margin, own row (vsw_loop.pm_deg) | at least 45 deg | 50.2 | 53.4 | 54.8 | 47.6 | met |
| Oscillator start-up: from the end of a 1 us supply ramp to the oscillator's first full-swing period (startup.start_us) | at most 5 us | 1.23 | 2.03 | 2.27 | 0.91 | met |
| VSW swing at the code nearest 2.89 MHz, own row (dco.swing_vpp) | 0.6076 to 0.6324 V | 0.6146 | 0.6352 | 0.6156 | 0.6102 | not met (ss_hot) |
| Spike across RREAD at a turn over the CP square, at the code nearest 2.89 MHz, own row (dco.spike_ratio) | at most 1 | 1.10 | 1.45 | 1.39 | 1.84 | not met (ff_cold, ss_cold, ss_hot, tt) |
| CHOP placement, 20 mismatch samples at tt (chop.placement_pct) | at most 0.25% | worst 0.622, 8 samples outside | | | | not met (tt samples) |
| CHOP placement at the held 2.89 MHz code and at code 89 (1.31 MHz), tt, own row (chop_band.placement_pct) | at most 0.25% | 0.396 at 1.31 MHz | | | | not met |
| Peak contrast (chain.contrast_db) | at least 10 dB | 33.9 | 22.2 | 25.5 | 35.8 | met |
| Peak code (chain.peak_code) | 300 to 1500 | 596 | 491 | 827 | 554 | met |
| Peak code at tt (chain.peak_code) | 540 to 660 | 596 | | | | met |
| Codes 2% below and above the peak (chain) | | -5, -12 | +38, +32 | -36, -44 | -2, -9 | |
| Power during a conversion at tt (chain.power_mw) | at most 2.5 mW | 1.33 | | | | met |
| Period drift over the window, own row (chain.drift_pct) | at most 0.05% | 0.0019 | 0.0014 | 0.0051 | 0.0020 | met |
| Motional current against its phasor, own row (chain.motional_error_pct) | at most 5% | 0.54 | 1.06 | 0.69 | 1.08 | met |
| Quadrature rejection (chain.rejection_db) | at least 38 dB | 64.2 | 48.0 | 52.4 | 58.9 | met |
| CP square alone at 360 uV, residue at the held delay code (chain.residue_code) | | -8 | +31 | -46 | -22 | |
| Zero-cross offset after storage, sigma of 20 samples at tt, own row (front_zc.zc_offset_mv) | at most 1 mV | 0.717 mV | | | | met |
| Core contrast with 5 mV of transconductor offset and CHOP at its duty limit, own row (core_offset.contrast_db) | at least 10 dB | 40.4 | 36.6 | 45.4 | 38.0 | met |

The quadrature rejection is measured inside the chain bench. A fourth conversion holds the CP square alone, scaled to 360 uV across RREAD at the corner, at the peak's code, and its reading is held against the peak conversion's in-phase part: the peak's reading and its input demodulated with CHOP, each less the CP's share scaled by the two squares' measured amplitudes. At tt in run 15 the CP square alone read -8 codes and the in-phase part -589 codes.

The held CHOP delay code is 1, from the trim search on the circuit of commit 663865e, whose CP-alone readings were -25, -5, +21, +228 and +465 codes at delay codes 0, 1, 2, 8 and 15 (design/spice/chop_trim.spice). The residue changes sign inside the range, but its null sits near code 1, not in the middle (pending row trim_centre). A 2.3 pF pole capacitor on the input amplifier delayed the signal path by 1.6 ns and put the null between codes 7 and 8, but at code 8 run 12 read +104 codes of CP residue at ss_hot, so the design holds code 1 until the CHOP line's step no longer rests on its switches (see the design notes). The trim file records a fingerprint of every subcircuit that the search simulated, and the chain and chop benches fail when the circuit differs from it.

The DAC's unit current is 4% above its first cut, so that the conversion 2% above 2.89 MHz lies within the codes at the slow corners. The price is the step at ff_cold, 2.96 kHz against 3 in run 15. Widening that margin would move the slow corners' top code toward 1023, and the core's extraction, which adds load to the transconductor and integrator only, does not move the oscillator, so the DAC was left as it is. Each off cell's current is steered from VDD through a PMOS on its bit, so that no off switch leaks into OUT with fast transistors at 125 C, where signoff/ff_hot.toml holds the oscillator rows.

Every conversion holds its oscillator within 0.0051% from the first four periods of the window to the last four, and starts the resonator from the steady state that VSW's own harmonics give, taken from the code search's run of the same deck. The motional current's fundamental then stays within 1.08% of its phasor at every corner (run 15).

The transconductor nulls its pair's output offset while EN is low, and the zero-cross comparator stores its offset while RST is high. The offset case on the core bench (5 mV of either sign with CHOP low 1% of the period longer than high) read 3.1 to 3.8 dB before the null, and 36.6 dB or more with it in runs 11 and 15. The whole readout's case is `make offset-case`, recorded with its readings in doc/runs/offset_case.rst. The crossings outside the locked corners are in doc/runs/crossings.rst.

`make readout` on commit 2f875f7, before the ramp's steering changed, printed a peak code of -607, -4 at 2% above the peak and a contrast of 43.6 dB, the same conversions as run 6's at tt. On commit 018a02a, with the run-down read every 16 clocks, it printed -595 at the peak, 0 at 2% above it and a contrast of 61.5 dB, where a reading of 0 counts as half a code (7 minutes 50 seconds of wall time and 12.4 CPU-minutes on a lightly loaded machine).

The peak conversion at tt (run 9) holds VSW, CHOP and the motional current steady from the start, and the period drifts by 0.0011% through the window. VOD falls by about 80 mV over the window, and the run-down brings it back to zero in about 595 clocks, read every 16 clocks; at the end it passes zero by about 1.3 mV and runs back, read every clock, to the crossing:

![Peak conversion at tt](doc/peak_conversion.png)

Demodulated with CHOP over the window, as the integrator demodulates it, VIN - VRET reads +3.43 uV at the peak (run 9, tt). The rejection bench's CP alone reads -14.79 uV and 6 codes with the CP that gives a 360 uV square, 1.133 times the 317.5 uV square of 1 pF, so 1 pF alone gives about -13.05 uV and 5.3 codes, and the motional part of the peak is about 16.5 uV. The in-phase square beside that CP moves the demodulated input by 4.77 uV and the reading by -176 codes, 36.9 codes a microvolt, which predicts about 608 codes for the motional part against the 600 measured (-595 less 5.3), 1.3% apart. Earlier versions of this check took the in-phase square's amplitude (5.49 uV here, demodulated against VSW's own mid-crossings) instead of its figure demodulated with CHOP, which is 13% lower, and CP's figure without scaling it to 1 pF, and read 11% apart. CHOP's delay of about 5.5 ns after the mid-crossing accounts for about 6 of those 13%; the rest was not traced.

## Cost of a conversion

A conversion runs the whole readout and the co-simulated logic from the resonator's steady state to READY at reltol=1e-4, with gear's second order rule and a 0.7 ns largest step (0.5 ns at ff_cold, where the edges are fastest). A looser tolerance moves the oscillator's period, which the resonance's 0.14% half bandwidth cannot take, and the trapezoidal rule stopped at comparator edges (see the design notes). The figures below are from ngspice's `rusage all`, for runs made one after another at tt on commit 018a02a on a lightly loaded machine, and the CPU figure is ngspice's analysis time.

| Run | Time points | Iterations | CPU |
|---|---|---|---|
| floor: the idle readout for 1 us with the bench clock | 2,904 | 9,905 in the transient, 12,622 with the operating point | 37 s, 28 s of it the transient and 25 s device load |
| code search, idle readout for 1.25 us (`make readout`) | 3,582 to 3,622 | 12,305 to 12,391 | 40 to 41 s |
| conversion 2% above the peak, READY at 6.95 us (`make readout`) | 23,644 | 82,003 | 235 s |
| conversion at the peak, READY at 12.96 us (`make readout`) | 44,796 | 154,504 | 427 s |

Against the floor, a conversion takes about 1.2 times the floor's iterations for its simulated time, off the peak and at it: the window costs what the idle readout does, and the run-down, read every 16 clocks with a return read every clock, adds little. The zero-cross latch costs 85 to 105 time points a strobe, so the run-down read every clock had made a conversion at the peak cost 3.5 times one off it (383,089 iterations at tt in run 8). What is left is the simulated time itself, about 7 us off the peak and 13 us at it, at about 2.9 ms of device evaluation an iteration on this machine. The aim of 3 CPU-minutes a conversion is therefore met neither off the peak (3.9) nor at it (7.1) on this machine, where the floor itself runs at 28 s of transient a microsecond, against 19 s when it was first measured (pending row conversion_time).

A conversion can still stop with a collapsed time step, and the bench then runs it again at another largest step and prints the stop. In run 6 two of the twenty conversions stopped once, both at ff_cold and inside the window, and both read at 0.5 ns, which is where ff_cold now starts. Runs 8 and 9 had no stop.

Run 9 took 23 minutes 31 seconds of wall time and 167.3 CPU-minutes (user and system time of `.ci/run`) on 8 cores, against a budget of 30 minutes and 200 CPU-minutes. Its benches took 4.44 million Newton iterations against run 8's 5.39 million: the chain and rejection benches 2.37 million against 3.72 million, the chain's peak conversions 0.65 million against 1.59 million, while the oscillator benches took 2.06 million against 1.68 million with the dco bench at seven transient points instead of five. An iteration of the oscillator alone costs about 1/2.2 of one of the whole readout (1.29 against 2.85 ms, a dco and a search deck run alone one after the other), and with that weight an iteration of the whole readout cost about 2.2 ms in run 6, 3.3 ms in run 8 and 3.0 ms in run 9: the time an iteration takes changes from run to run by up to a half. At run 6's speed run 9's decks would take about 123 CPU-minutes, and at run 8's about 184. Run 8 (commit f15b225) took 31 minutes 44 seconds and 248.1 CPU-minutes, over both limits, and run 6 (commit b38b8ef) 20 minutes 19 seconds and 154.6 CPU-minutes. The aim of 150 CPU-minutes, which leaves room for the extracted core, the model and the faults, is met only on a machine as fast as run 6's (pending row ci_time).

## Cost of CI

CI is counted in transistor-iterations: each ngspice run's transient iterations, from its own `rusage all`, times the transistors that it simulates, counted through its subcircuits. This count does not change with the machine's load, while CPU time on these shared machines varies by up to twofold. `tools/ci_cost.py` makes the table below from the logs of run 16 (the last row from signoff/ff_hot.toml's run, the others from signoff/shuri.toml's), and the last column is ngspice's own analysis timer summed over the bench's runs, which on a loaded machine also counts the time that a run waits for a core, so it adds up to more than the run's CPU time. A deck that resets the circuit between analyses reports its counts before each reset and echoes `counts restart`, and the counter adds the parts.

| Bench | Runs | Transient iterations | Transistors | Transistor-iterations (millions) | ngspice analysis time (minutes, summed over runs) |
|---|---|---|---|---|---|
| chain | 24 | 1,732,076 | 553 | 957.8 | 227.1 |
| dco | 112 | 692,941 | 248 to 362 | 250.8 | 35.1 |
| chop | 20 | 282,790 | 362 | 102.4 | 13.0 |
| front_zc | 20 | 829,918 | 76 | 63.1 | 5.3 |
| startup | 4 | 109,574 | 362 | 39.7 | 4.2 |
| core_offset | 4 | 293,421 | 81 | 23.8 | 2.1 |
| chop_band | 1 | 30,363 | 362 | 11.0 | 1.0 |
| front_discharge | 1 | 56,943 | 76 | 4.3 | 0.4 |
| dco at ff and 125 C (ff_hot.toml) | 16 | 110,189 | 248 to 362 | 39.9 | 3.9 |
| all | 202 | 4,138,215 | | 1,492.8 | 292.0 |

Run 9 spent about 1.65 billion transistor-iterations as this counter counts them (2.29 million iterations of the 473-transistor readout in the chain and rejection benches and 1.87 million of the 303-transistor oscillator in the dco, chop and startup benches), which the earlier notes round to 1.6 billion. Runs 15 and 16 each spent 1.49 billion, 10% below that count, and 1.6 billion less 20% would be 1.28 billion (pending row ci_cost). The DAC's 67 steering transistors took the oscillator from 295 to 362 transistors and the readout from 486 to 553, about 190 million more than the same iterations would have cost before. The chain bench measures the quadrature rejection with a fourth conversion, the CP square alone at the peak's code, which saved a conversion and a pair of code searches at each corner. The dco bench starts each code below the highest from the running state of the codes above it and stops after 1.6 periods. A mismatch sample of the dco bench takes its seventh point, the code nearest 2.89 MHz, from running values too, because the swing and turn-spike rows hold at the corners only: at tt a sample took about 13,300 fewer iterations than the corner's run (two samples of a configuration that was run once and not kept), about 48 million transistor-iterations over the ten samples, which pays for the 39.9 million of the dco bench at the two corners of signoff/ff_hot.toml. The chain bench runs up to three conversions of a corner side by side whatever `signoff`'s own parallelism, so on a 2-core machine its conversions share the cores.

Run 15 took 23 minutes 15 seconds of wall time and 158.8 CPU-minutes (user and system time of `.ci/run`) on 8 cores, and run 16 24 minutes 36 seconds and 165.9 CPU-minutes, within a budget of 30 minutes and 200 CPU-minutes, on a machine that ran the peak conversion at tt at 4.4 ms an iteration on its analysis timer (152,754 iterations in 676 s). Run 14, with fewer iterations of a smaller circuit, took 38 minutes 26 seconds and 265.6 CPU-minutes at about 8 ms an iteration, and run 9 about 3 ms: the CPU figure follows the machine's load more than the work (pending row ci_time).

The runs that the README and the notes in doc/ name are these. Each CI run is `.ci/run` in a clean clone on 8 cores; runs 5 to 8 had an empty HOME and the design documents beside the clone, and runs 9 to 14 an empty HOME and nothing beside it. The verdict counts the specification's items met.

| Run | What was run | Commit | Verdict | Wall | CPU-minutes |
|---|---|---|---|---|---|
| 1 | `signoff run` with the conversions at tt enabled (doc/runs/run1.rst) | f65f58b | | | |
| 2 | CI | d1da1eb | | 34:41 | 205 |
| 3 | run 2's stopped conversions again, at 0.6 and 0.5 ns largest steps | d1da1eb | | | |
| 4 | CI | 5d35394 | OPEN, 20 of 34 | 39:58 | 201 |
| 5 | CI | 5084155 | FAIL: a dco and a chop mismatch run stopped | 29:22 | 203.8 |
| 6 | CI | b38b8ef | OPEN, 25 of 34 | 20:19 | 154.6 |
| 7 | CI | 12aed4e | OPEN, 25 of 34 | 35:19 | 248.9 |
| 8 | CI | f15b225 | OPEN, 26 of 34 | 31:44 | 248.1 |
| 9 | CI, with nothing beside the clone | 018a02a | OPEN, 26 of 34 | 23:31 | 167.3 |
| 10 | CI, with nothing beside the clone | 8398601 | FAIL: the startup bench found no operating point at ss_cold with delay code 1 | 47:36 | 322.5 |
| 11 | CI, with nothing beside the clone | 8a0dc57 | OPEN, 26 of 35 | 46:05 | 335.3 |
| 12 | CI, with nothing beside the clone | 6a3584b | stopped after the chain read 9.77 dB of contrast and 37.7 dB of rejection at ss_hot with delay code 8 | | |
| 13 | CI, with nothing beside the clone | eaac383 | FAIL: a zero-cross sample's time step collapsed at a 10 ns largest step | 41:42 | 290.0 |
| 14 | CI, with nothing beside the clone | cb89bdb | OPEN, 26 of 36 | 38:26 | 265.6 |
| 15 | CI, with nothing beside the clone | 7865d45 | OPEN, 26 of 36 (shuri.toml); PASS, 4 of 4 (ff_hot.toml) | 23:15 | 158.8 |
| 16 | CI, with nothing beside the clone | a645c87 | OPEN, 26 of 36 (shuri.toml); PASS, 4 of 4 (ff_hot.toml) | 24:36 | 165.9 |

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with the Icarus co-simulation library, Icarus Verilog, xschem, Python 3 with NumPy, matplotlib and pytest, and `signoff`, the sign-off command installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make readout` | one conversion at the bench resonator's peak and one 2% above it, at typical on transistors; prints both codes and the contrast |
| `make test` | netlists every leaf, compiles the logic, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make trim` | the CHOP delay trim search at typical, which rewrites design/spice/chop_trim.spice with the fingerprints of the circuit it simulated; run it after every circuit change, because the chain and chop benches fail on a trim made on another circuit |
| `make offset-case` | six conversions at typical with 5 mV of transconductor offset of each sign and CHOP at its duty limit; prints the readings and the worse contrast |
| `python3 tools/ci_cost.py build/signoff/shuri/spec` | after `make test`, each bench's transient iterations, transistors and transistor-iterations from the run's ngspice logs |

`make test` is what CI runs (`.ci/run`, which also installs what the project uses).

After a code change, set SETTLE to several of the resonator's time constants 2Q/w (512 CHOP periods, 177 us at 2.89 MHz, for the bench resonator's 40 us), because a shorter wait converts before the resonator's amplitude has settled.

A conversion is a plain deck, benches/conversion.sp, which holds the readout, the bench sources, the logic's co-simulation and the measures. benches/conversion.py writes a short top file for each run with the corner's models, the cells and the run's parameters (the code, the held delay code, the resonator and its start state), and runs it in a folder of its own. Every conversion starts from the resonator's steady state at the frequency that the code search measured in the same deck, with the DAC at its code from the operating point on. To look at a conversion, plot its record with `python3 tools/plot_conversion.py FOLDER/conversion.txt out.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/xschem | leaf schematics, with the reason for each size beside the device |
| design/spice | the hand-written levels above the leaves (oscillator, core, shuri) and the held CHOP delay code |
| rtl | readout_ctrl.sv, the conversion control and DAC decoder |
| benches | ngspice decks and the command benches, with their signoff fragments |
| shuri | the Python package: measurements of contrast, rejection, frequency steps and CHOP placement, the bench resonator, and the held trim's circuit fingerprints |
| tests | pytest cases |
| tools | the leaf schematic writer, the conversion plot and the CI cost counter |
| signoff | shuri.toml (the specification's rows at its four corners), ff_hot.toml (the specification's oscillator rows with fast transistors at 125 C at 1.32 and 1.08 V, which no locked corner has), the copied locked limits and the pending list |
| doc | design review, design notes, the peak conversion's plot, records of runs (the crossings, the offset case) and of attempts |
