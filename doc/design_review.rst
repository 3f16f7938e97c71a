Design review
=============

The plan was read by reviewers who had no part in it and who worked concrete cases through it by calculation:
headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest
run. Each case below held when it was recomputed. The first table is the review of the plan before design (R1 to R13),
the second a later review of the same plan (S1 to S3). The third holds what the review of the first cut saw in
its runs (V1 to V10), and the fourth what the review of the plan for the work after the first cut found (W1,
W2 and W4). The fifth holds what the review of the converting readout saw in its records (X1 to X7), and the
sixth what the review of the work orders after it found (Y1 and Y3 to Y5). A case that no run covers yet says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With VSW on C_T's top plate, the motional branch's reactive current near resonance shifts the
       oscillator by 6.9 kHz against a 4 kHz half bandwidth, away from resonance, so no code holds the drive
       at the peak.
     - blocks rows
     - VSW is driven by an amplifier and the resonator's current never reaches C_T. The fix of S2 keeps
       this: C_T is the amplifier's feedback capacitor.
     - chain bench at every corner, with the plates, CP and RREAD on VSW; dco bench with the same load
   * - R2
     - The frequency plan left out the ramp node's load and counted the turn delay once, so code 1023 reached
       only 2.72 MHz at the slow corners.
     - blocks rows
     - T = 2 C 0.62 V / I + the turn overhead, and every oscillator bench loads VSW. The built oscillator
       carries about 50 ns of overhead per period, so I0 is 13.1 uA and I_LSB 32.9 nA (see the design notes).
     - dco bench at every corner (rows dco_low, dco_high)
   * - R3
     - One comparator cell cannot sense 0.22, 0.53 and 0.84 V at 1.08 V, so one turn never fires.
     - blocks rows
     - Comparator inputs chosen from a DC sweep at ss_cold and 1.08 V (see the design notes).
     - startup bench at every corner; the DC sweep, run once outside CI
   * - R4
     - A 1 us reset after a code change is short against the resonator's 40 us time constant, so a peak
       conversion after a 2% step reads 0.09 of its steady value.
     - blocks rows
     - SETTLE CHOP periods (default 512) after a code change; the chain bench starts each conversion from the
       resonator's steady state at that code's frequency.
     - chain bench structure; the logic bench with a code change is not built yet (listed in signoff/pending)
   * - R5
     - Cint was reset only after a code change, and a CODE change inside a window left the chopped offset
       uncancelled.
     - wrong results
     - CODE and SETTLE are registered at START and Cint is reset before every window.
     - readout_ctrl.sv; the logic bench that repeats conversions is not built yet (listed)
   * - R6
     - A 5 + 5 segmented DAC gives a carry mismatch sigma of 0.113 LSB, so the mismatch step rows fail.
     - blocks a row
     - 6 + 4 segmentation, every unit its own instance, units at 0.25% or better.
     - dco bench with 10 mismatch samples
   * - R7
     - The AC-coupling tilt, the ripple on VRET and RREAD's spread leave 1.32% of the CP square, 37.6 dB.
     - blocks a row
     - High-pass at 4 kHz or below at every corner, VRET on 1 uF, and a nulling budget with every term.
     - rejection bench at every corner; own row gm_high_pass on the core_gm bench
   * - R8
     - The peak budget left out the CP current's in-phase part at resonance, so the code was 525.
     - blocks a row
     - 16.6 uV budget and I_DIS of about 30 nA, aimed at code 615.
     - chain bench at tt (row peak_code_typical)
   * - R9
     - A continuous zero-cross comparator adds about 12 codes of latency and can keep a stale sign.
     - degrades margin
     - ZC is a preamplifier and a latch strobed by CLK; the sign phase lasts 20 clocks and the latch is
       strobed in its last three. The run-down is read every 16 clocks, and once the crossing is passed the
       same current runs back, read every clock, so the count keeps one clock's resolution.
     - rejection bench (a near-zero residue); own front_discharge bench
   * - R10
     - The code 2% off is a few codes, so latency or trim residue moves contrast by many dB.
     - blocks a row
     - The model takes the code offset and CP residue from a CP-alone conversion on transistors.
     - the model is not built yet (listed)
   * - R11
     - The chopped offset at 1.3 MHz takes half the integrator's range, so high codes clip unflagged.
     - wrong results
     - Cint of 5 pF on each side; the model clips at the integrator's range and at 2047.
     - loop bench; the model is not built yet (listed)
   * - R12
     - RREAD (rsil) moves from 68 to 149 ohm over corners, so a fixed CP gives 246 to 536 uV and biases
       the rejection by up to 3.5 dB.
     - wrong measurement
     - The rejection bench sets CP for 360 uV across RREAD at each corner and scales by measured
       amplitudes; the noise budget uses 149 ohm.
     - rejection bench, noise bench at every corner
   * - R13
     - CI's CPU time of 220 to 260 minutes is near the 30-minute aim on 8 cores.
     - degrades margin
     - Faults aim at short benches, transients stop at READY, and a conversion costs 3 minutes or less.
     - not met: a conversion costs 8 to 20 CPU-minutes and CI converts at four corners in about 205 to 250
       CPU-minutes (listed in signoff/pending as conversion_time and ci_time)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 5 mV transconductor offset with CHOP's duty cycle 1% off (which the placement limit allows) leaves
       about 240 codes, so contrast falls to about 4 dB while every row passes.
     - blocks a row
     - The transconductor nulls its pair's offset while EN is low: a slow loop senses the dump current and
       sets the reference gate, which holds the correction through the window (see W4).
     - core_offset bench at every corner (own row offset_duty_contrast); the whole-readout case in
       doc/runs/offset_case.rst
   * - S2
     - A unity-gain VSW buffer has no working input stage at mid-ramp at ss_cold and 1.08 V, because its
       input follows 0.22 to 0.84 V.
     - blocks rows
     - C_T is the feedback capacitor of the amplifier that drives VSW, so its input stays at one level.
     - startup and dco benches at every corner; own row vsw_amp_phase_margin
   * - S3
     - No bench shows the stability of the VSW amplifier or of the transconductor's common-mode loop.
     - blocks a row
     - The vsw_loop bench measures the VSW amplifier's loop; the loop bench takes the lowest margin of the
       integrator's CMFB and the transconductor's loop with EN high and low.
     - vsw_loop and loop benches at every corner

Review of the first cut
-----------------------

These cases were seen in runs of the first cut on a clean clone, each with the command or deck that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Both conversions of `make readout` stopped with "Timestep too small ... cause unrecorded", one just
       after time reversals of the Icarus shim and one inside the window.
     - blocks rows
     - Two causes were separated on reruns of stopped decks. The trapezoidal rule stopped at a comparator's
       regeneration without a Newton runaway, and gear, which damps that ringing without damping the
       resonator, now replaces it. With gear a step that spans a fast edge can still send Newton away, and
       the simulator restarts the transistors from the runaway iterate, which the deck cannot mend. The
       zero-cross strobe comes from the logic's clock gate through a bridge, whose breakpoints start every
       strobe edge with a short step. A conversion starts at a 0.7 ns largest step (0.5 ns at ff_cold), a
       run that stops is run again at other steps, and every stop is printed (2 of 20 conversions in run 6,
       none in run 8).
     - chain and rejection benches at every corner in CI; listed in signoff/pending (step_collapse)
   * - V2
     - rshunt=1e9 in the conversion deck damped the bench resonator to a few percent of its current within
       2 us, so the peak read like the CP residue and the contrast was about 0 dB.
     - blocks rows
     - No deck that holds the resonator uses rshunt. Each conversion prints the motional current's amplitude
       over the window against its phasor.
     - own row motional_amplitude of the chain bench at every corner; the peak conversion's plot in the
       README
   * - V3
     - One conversion cost about 19 CPU-minutes, with the step held near 0.2 ns by the print step and by the
       breakpoints of the 100 MHz PULSE clock.
     - blocks CI
     - A largest step set on purpose, a sine bench clock, the zero-cross strobe gated from the bench clock in
       the kit's cells instead of a bridge, a 200 ns reset, fewer DAC, CHOP delay and discharge devices. The
       tolerance that the oscillator's accuracy needs (reltol=1e-4) keeps a conversion off the peak near 3
       CPU-minutes. The zero-cross latch, strobed about 600 times at the peak, brought one there to about 13,
       until the run-down was read every 16 clocks with a fine return, which takes about 50 strobes for a
       reading of 600 (see the design notes).
     - the cost of each conversion is printed by the benches; figures in the README; listed in
       signoff/pending (conversion_time)
   * - V4
     - A glitch of about 10 mV at each turn of VSW put spikes of +8.4 and -4 mV across RREAD against a
       0.35 mV square.
     - degrades a row
     - The steering switches are made before they are broken, from NOR and NAND drivers with slowed edges,
       which brings the spike to 1.06 to 1.38 times the square. The rest comes from the ramp source and sink
       nodes and stays pending after three recorded attempts.
     - own row turn_spike of the dco bench at every corner, pending
   * - V5
     - VSW swung 0.674 Vpp at tt against 0.62 Vpp.
     - wrong drive
     - A phase lead on VSWD starts each turn early, an unequal divider lifts the low turn, and a copy of the
       ramp current feeds the amplifier's first stage, so VG no longer moves at a turn (see the design notes).
     - own row vsw_swing of the dco bench at every corner
   * - V6
     - CI took 249 CPU-minutes with no conversion.
     - blocks landing
     - Cheaper oscillator benches (dco, chop, startup), a code search that starts at each corner's own code,
       the shorter conversions niced beside the longest, and the zero-cross strobe from the logic's clock gate,
       which ended most reruns. Run 6 took 154.6 CPU-minutes and 20 minutes on 8 cores with the chain and
       rejection benches at every corner. Run 8 took 248.1 CPU-minutes and 32 minutes on a machine that ran
       the same decks at about two thirds of the speed. With the run-down read every 16 clocks, run 9 took
       167.3 CPU-minutes and 24 minutes, within the budget but above the 150 aimed at.
     - CI's CPU and wall time, measured on a clean clone, in the README; listed in signoff/pending (ci_time)
   * - V7
     - Leaf schematics are written by a generator and cannot be read as drawings.
     - style
     - Not fixed yet.
     - listed in signoff/pending (schematics)
   * - V8
     - contrast_db raised an error when both codes 2% off read 0, which is the best case.
     - wrong result
     - A code of 0 counts as half a code, as in rejection_db.
     - tests/test_measure.py
   * - V9
     - The oscillator's period drifted from 261 to 341 ns through a conversion, because the operating point
       saw the DAC at code 0.
     - blocks rows
     - The DAC's inputs hold the decoder's value through the operating point, and the code search runs in
       the same deck as the conversion.
     - own rows conversion_drift and rejection_drift at every corner
   * - V10
     - With the bench faults removed, a CP residue of about +306 codes cancelled most of the motional signal
       of about -702 codes, so the contrast was 2.1 dB.
     - blocks rows
     - A CHOP delay line of two RC stages whose range reaches the null at tt, and the trim search run at tt.
       The CP square alone reads +5, +46, -2 and -7 codes at tt, ss_hot, ss_cold and ff_cold with the code held.
     - rejection bench at every corner (quadrature_rejection); chain bench where it converts

Review of the plan after the first cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The 100 MHz clock alone costs about 8.5 CPU-minutes a conversion at ten time points an edge, so a
       3-minute conversion cannot be promised.
     - wastes work
     - The conversion aims at 3 CPU-minutes against a measured floor, and CI's 200 CPU-minutes is what binds.
     - the floor and each conversion's cost in the README
   * - W2
     - The work after the conversions (the offset case, the extracted core, a layout fault, the model) adds
       about 80 CPU-minutes to CI.
     - blocks a row
     - Every later change keeps CI within 200 CPU-minutes, with cases and faults on short benches.
     - CI's CPU time in the README at each landing
   * - W4
     - The offset case at one sign only: +5 mV with the duty at its limit gives 11.2 dB by hand, -5 mV 4.5 dB.
     - passes while wrong
     - Both signs with both CHOP edges at the placement limit (CHOP low 1% of the period longer than high).
       On the core bench the case read 3.1 to 3.8 dB before the offset null and 36.6 to 45.4 dB with it,
       and the whole readout's case is a make target (make offset-case).
     - core_offset at every corner in CI (row offset_duty_contrast); make offset-case at tt

Review of the converting readout
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The chop bench's 20 samples split CHOP's rising and falling edges symmetrically about the nominal delay
       by 0.83 ns rms, about half of it from the triangle's own mid-point, which moves with the window
       comparators' offsets while VMID stays at the ladder's level.
     - blocks a row
     - Three recorded attempts, none kept: a reference sampled from the triangle's peak and trough through a
       buffer (worst 0.364%, 6 of 20 out, but the buffer's offset moved CHOP at the corners and it cost 68
       transistors), a direction-selected reference offset with a faster comparator (worst 0.517%, 4 of 20
       out, but the swing at ss_hot and CHOP at ss_cold failed), and a mid comparator on its own bias with a
       lead steered by Q and QB (worst 0.677%, 8 of 20 out, and CHOP's lag moved 1.45 ns at ss_cold). The row
       stands unmet.
     - chop bench at tt with 20 samples; doc/attempts/chop_placement.rst; listed in signoff/pending
   * - X2
     - The held delay code was 0, the end of the range, with the CP residue of one sign at every code.
     - degrades a row
     - The CHOP line's fixed part is 0.45 ns instead of 0.76 ns, which moves the null from below code 0 to
       about code 1. A 2.3 pF pole capacitor on the input amplifier delayed the signal path by 1.6 ns and put
       the null between codes 7 and 8, but at code 8 the CP residue rose to +104 codes at ss_hot (run 12,
       contrast 9.77 dB), likely from the line's switches, which set most of its step and slow at the ss
       corners. The design holds code 1 again until the line's step comes from its resistors.
     - the trim search's record in design/spice/chop_trim.spice; run 12; listed in signoff/pending
       (trim_centre)
   * - X3
     - The held trim file predated three oscillator changes.
     - wrong result
     - The trim file records a fingerprint of every subcircuit that its search simulated, and every bench that
       reads it (chain, chop) fails when a cell or a level has changed since. The trim is run again as the
       last step after every circuit change.
     - tests/test_fingerprint.py; chain and chop benches in CI
   * - X4
     - CI spends most of its device evaluations in whole-readout conversions, with no budget per bench.
     - blocks landing
     - tools/ci_cost.py counts each bench's transient iterations and transistors from the run's own logs, and
       the README keeps that table for the last CI run. The rejection is measured inside the chain bench.
     - the README's cost table (run 14)
   * - X5
     - The contrast at tt rests on 2%-off readings of a few codes, so the model must predict them within
       about a code.
     - blocks a row
     - The model is not built yet.
     - no run covers it yet (listed in signoff/pending as model_agreement)
   * - X6
     - A planted DAC fault caught by the dco rows would rerun the dco bench at four corners.
     - blocks CI
     - The faults are not written yet.
     - no run covers it yet (listed in signoff/pending as faults)
   * - X7
     - CHOP's lag grew as the slope fell, 3.79 and 6.74 ns at code 100 against 3.83 and 3.86 ns at code 748.
     - degrades a row
     - Attempts 2 and 3 above made the mean lag flat over the band (3.72 against 3.77 ns, and 3.65 against
       3.63 ns), but neither was kept, so the lag still depends on the slope. The chop_band bench holds the
       placement at the held 2.89 MHz code and at code 89 (1.31 MHz) at tt as a row, which reads 0.396%
       there in runs 13 to 15.
     - chop_band bench in CI; doc/attempts/chop_placement.rst; listed in signoff/pending

Review of the work orders after the converting readout
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Raw iterations weigh an iteration of the oscillator like one of the whole readout.
     - blocks landing
     - CI is counted in transistor-iterations, each run's transient iterations times the transistors it
       simulates. The chain bench measures the quadrature rejection with a fourth conversion of the CP square
       alone at the peak's code (chain.rejection_db), held against the peak conversion's in-phase part, which
       saves a conversion and two code searches at each corner. The dco bench starts each lower code from the
       running state of the codes above it and runs 1.6 periods, 43% fewer iterations.
     - the README's cost table (run 14)
   * - Y3
     - A guard on the trim fails every bench once the circuit changes after the trim.
     - blocks CI
     - The trim is the last circuit step of a change and was run on the final circuit of this change. Its
       fingerprints are taken from the netlist that the benches simulate, so an extracted cell will count
       as a change too.
     - chain and chop benches in CI
   * - Y4
     - A mid reference from VSW's mean through a long RC would take about 110 us to settle.
     - wrong result
     - The first attempt sampled the triangle's peak and trough, which settles within a period or two; no
       long RC was used.
     - doc/attempts/chop_placement.rst
   * - Y5
     - Off DAC switches leak into OUT with fast transistors at 125 C; unary boundaries step 1.2 LSB.
     - blocks a row
     - A PMOS on each bit steers an off cell's current from VDD.
     - signoff/ff_hot.toml, dco bench at ff and 125 C
