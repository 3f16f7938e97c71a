Design notes
============

Each note is a failure met while the design was built, with its cause and the fix. Its figures are on the schematic. They come from single-bench `signoff sim` runs made while each block was designed, at the corner named beside them, unless a note names run 1 (see the README).

Logic co-simulation stalls on a wide port
   The chain bench hung at its first time step when readout_ctrl's outputs reached ngspice as one 85-bit
   vector. ngspice's Icarus interface stalls on any port wider than 32 bits, while a 32-bit port runs. The
   co-simulation wrapper (benches/readout_cosim.sv) now splits the outputs into ports of 32 bits or less.

Bridge outputs are low in the operating point
   The digital outputs of the co-simulated logic enter the operating point at 0 V, whatever the logic will
   drive once time starts. With RST low the integrator has no DC feedback, and the whole readout's operating
   point failed. The bench's driver on RST is an inverter fed with the inverted RST, so RST is high in the
   operating point and the integrator starts in reset. THERM and BIN start at code 0 and take the bench's code
   within the first nanosecond, because the logic decodes CODE while it is idle.

The whole readout had no operating point
   Each block's operating point converged in its own bench, but the whole readout's failed after minutes of
   gmin and source stepping. The conversion bench now runs two smaller operating points first (the oscillator
   with its bias, and the rest of the readout with the switch controls as the logic leaves them in reset)
   and gives their node voltages to the whole one as nodesets, which then converges in seconds. Note that a
   plain op ignores .ic, so these runs take a 2 ps transient and read its first point.

A conversion started near a comparator threshold did not converge
   Started where the motional current peaks, the 2%-off conversions put VSW within 10 mV of the mid-level, in
   the mid comparator's high-gain region, and the operating point failed. Every conversion now starts with
   VSW halfway from its middle to its peak on the rising slope, and the inductor's voltage at that instant is
   held through the operating point by a source in series with LM, released after 1 ps like the current
   source across CM.

The zero-cross latch set the time step of a conversion
   Strobed at 100 MHz for the whole conversion, the StrongARM latch took 60% of the time points, 20 per
   nanosecond in all. The logic now gates its strobe (ZC_CLK) and runs it only through the sign and discharge
   phases, which also saves the latch's power during the window.

Floating plates stop the operating point
   The resonator's plate nodes connect only through capacitors, so the operating point failed with a
   singular matrix. The benches give each plate 10 Gohm to VRET, a time constant of 150 ms against the
   plates' 15 pF.

Replica current twice the aim
   A 2 um replica against a 56 um input device set twice the intended amplifier current, because of the
   narrow-width threshold shift. The input device is now 24 fingers of exactly the replica's 8 um finger.

Input noise 4.42 nV/rtHz at ss_hot
   A gain of 5.8 let the transconductor's noise through. The input device was doubled in width (gm/ID from 16
   to 19) and the rppd load set to 2.6 kohm, which gives 3.62 nV/rtHz at ss_hot.

Amplifier pole at 170 MHz
   The transconductor loads VA with about 0.4 pF, not the 2 pF assumed, so the output pole and the delay that
   CHOP must match moved. A 1.35 pF cap_cmim on VOUT holds the pole near 50 MHz.

CHOP's null sat near delay code 1
   With the mid comparator taking 3.1 ns of CHOP's lag and the line's fixed part at 0.45 ns, the CP residue
   nulls near delay code 1 of 0 to 15 (trim search on commit b2e5f51), so a part whose null lies earlier can't
   be trimmed toward it. Commit 85069cf let the signal path carry the difference. CPOLE of 2.3 pF (39.4 um
   square) put the amplifier's pole near 34 MHz and its group delay at 2.89 MHz at 4.65 ns against 3.07 ns
   (AC runs of a copy of the front_amp deck at tt with the capacitor changed), and the trim search then read
   -242, -58, -24, +14 and +254 codes at delay codes 0, 6, 7, 8 and 15, a null between codes 7 and 8.

   Run 12 held delay code 8 and read a CP residue of +104 codes at ss_hot, against +31 in run 11 at code 1,
   and +135 and +133 at 2% off the peak at ss_cold, against -36 and -44. The contrast at ss_hot fell to
   9.77 dB and the rejection to 37.7 dB, under both rows. In the same AC copies the signal path's delay moved
   by only +0.61 and +0.41 ns at ss_hot and ss_cold, so CHOP itself came later at the slow corners. The
   likely cause, not yet simulated on its own, is the line's switches. Each 0.5/0.13 um switch in series
   with a 73 fF unit has a few kohm at tt, more than the 0.9 kohm resistor, so the switches set most of the
   0.24 ns step and slow at ss and 1.08 V, and at code 8 eight units hang on them against one at code 1.
   The design was returned to CPOLE of 1.35 pF and delay code 1. A line whose step comes from its rppd
   resistors, with switches well under a tenth of their resistance, is needed before the null can sit in
   the middle of the range.

Zero-cross latch decided wrong at 0.1 mV
   NAND set/reset gates loaded the StrongARM outputs differently, depending on the state held. Equal inverters
   now load both outputs and drive a NOR hold latch.

Discharge current 15% high on one side at ff_cold
   The source-side copy sat at VDD - VSG while its reference diode sat at VGS. A cascode biased 0.27 V above the
   mirror node brings both sides within 2% at every corner.

Bias output low at 0.3 V
   The mirror outputs sagged to 9.74 uA at ss_hot with the pin at 0.3 V. Wider mirror and cascode devices give
   9.97 uA.

Integrator loop bench latched
   An integrator has no DC feedback, so the loop bench's operating point went to the rails. The bench adds
   1 Mohm from each output to its input (a corner near 30 kHz, far below the crossover) and checks the balance.

Transconductance read 2.6 uS at ss_cold
   The operating point failed and fell back to a transient one, which left the AC-coupled gates off their
   bias (a 55 us time constant). The bench checks the gate bias before it reads the transconductance.

Dump node loop
   A 300 kohm resistor that held the floating dump node made a positive common-mode loop, seen as 180 degrees at
   low frequency in the loop bench. A switch gated by EN now parks the node on the reference.

Transconductor noise above its share
   An 80/1 um pair at 30 uA gave 13.2 nV/rtHz at its own input. A 160/0.5 um pair in weak inversion at 25 uA per
   side gives 10.9 nV/rtHz at the same transconductance.

Commutator switches nearly off at ss_cold
   2 um switches at a 0.35 V common mode reach 4.2 kohm and turn off above 0.4 V. The switches are 8 um wide and
   the common mode of the core is 0.373 VDD, set by rppd dividers.

Integrator output clipped at ff_cold
   Output and input common modes were first equal at 0.3 V, which clipped 26% at 0.54 V of VOD and lay below the
   zero-cross preamplifier's range. Both references now use 0.373 VDD.

Unity-gain VSW buffer without an input stage
   The buffer's input had to follow 0.22 to 0.84 V, and no input stage does that at ss_cold and 1.08 V. C_T
   (two 5 pF cap_cmim) is now the feedback capacitor of vsw_amp, a two-stage Miller amplifier with a PMOS
   input, whose input VG stays at VRL + (VRH - VRL)/4, about 0.375 V. The motional current flows into the
   amplifier's output and never reaches C_T.

VSW jumped at each turn
   The amplifier's output carried the whole ramp current, so each reversal stepped VSW by about 90 mV. The idle
   ramp source is now steered into VSW instead of a rail, so the output current stays constant and the
   amplifier carries only the plate current.

Turn overshoot from the amplifier
   A residual error on VG of slope x Cc / gm1 (about 13 mV) flips at each turn, overshot VSW by about 30 mV and
   set CHOP's rising and falling delays 0.7 ns apart at tt. Cc was cut to 0.25 pF and the input tail raised to
   30 uA.

Comparator too slow
   The first comparator (NMOS and PMOS pairs into a self-biased inverter) took 5 to 9 ns and had 5 mV of
   systematic offset. Two resistor-loaded NMOS stages and a mirror stage take 2 to 3 ns.

VRL cannot be sensed directly
   The NMOS-input comparator stops working below about 0.25 V at ss_cold (DC sweep at ss_cold and 1.08 V: the
   threshold error is 0.1 to 0.3 mV from 0.30 to 1.05 V, 0.6 mV at 0.25 V, 2.5 mV at 0.20 V and 14 mV at
   0.15 V). Both window comparators watch VSWD = (VSW + VRH)/2 from two matched rppd: the high comparator
   against VRH, and the low one against VMID, which is VSW against VRL. Both turns then see the same half
   slope and the same lag. The mid comparator watches VSW directly.

Oscillator operating point and time step
   The high-gain amplifier nodes failed the operating point at ss_cold, so the benches give the amplifier's
   first stage an initial condition. The first cut also used rshunt=1e9 and a 0.5 ns step, which damped the
   resonator on VSW (see below); no deck that holds the resonator uses rshunt now.

Slow start of the DAC
   About 200 pF of unit gate, needed for 0.2% matching, charged from 10 uA, so the DAC ran only about 1 us
   after the supply ramp. A start-up follower charges the reference node and a detector turns it off before
   the reference reaches its final value.

Frequency plan changed
   Each period carries about 50 ns of turn overhead, not 4 x 2 ns: the recovery of VG, about 3 ns of comparator
   delay at half slope and the lag of VSWD. I0 is therefore 13.1 uA and I_LSB 32.9 nA instead of 14.8 uA and
   27.4 nA.

Time reversals in the Icarus shim
   Every conversion printed about a dozen "time reversal ... in Icarus Shim VPI" errors, one for each time
   step that ngspice rejected after the co-simulated logic had moved past it. The logic then sees that input a
   few picoseconds late. The conversion benches count these lines and report them, and fail on any other
   error.

Transient stopped in the CHOP delay line
   With gear, a 2 ns largest step and no rshunt, the oscillator at tt stopped with "timestep too small" 65 ns
   after the start, inside the first-cut CHOP delay line (single-bench run). The line alone, driven by the mid
   comparator from a triangle, stopped at its first falling edge. Its 16 unit chains and transmission gates had
   only device capacitance on their inner nodes. Every inner node of osc_comparator, osc_latch and chop_delay
   now carries a 5 fF wire estimate (``Cw_``), and the line is two RC stages, so both cases run through.

Oscillator stopped at a turn
   At ss_cold and ff_cold with reltol=1e-3, the 12 us run at code 783 stopped at a turn after 1 to 11 us, each
   time with "trouble with node ibias" (single-bench runs). Reduced cases, one change at a time: a plain 7.5 pF
   load in place of the resonator ran through, and so did an ideal current in place of dco_dac, while a
   separate bias diode for vsw_amp moved the failure into the DAC (node unit[62]). A 1 pF capacitor on IBIAS
   did not help. The cause is not found. With reltol=1e-4 the 12 us runs at code 783 pass at every corner, but
   4 of 32 shorter runs at other codes and delay codes, one of them at tt, still stopped the same way.

Mid comparator too slow for the CHOP range
   The mid comparator took 3.5 ns rising and 4.3 ns falling at 3.6 V/us (single-bench run at tt), so CHOP could
   not come early enough to reach the null. Each stage now has three times the current and a third of the load
   resistance, which gives about 2.1 ns into 15 fF at 110 uA a comparator.

Glitch on VSW at each turn
   At tt, VSW stepped by about 7 mV within 0.1 ns at each turn, which put +7.4 and -3.3 mV across RREAD
   (single-bench run, 50 ps step). QB fell before Q rose, so both sink switches were off for about 0.1 ns, and
   the sink pulled its node down and then took the charge back from VSW. The latch outputs are now
   current-starved to about 1 ns edges, which spreads the hand-over and brings the spike to +2.7 and -1.1 mV.
   The rest comes from the gap that remains and from the source and sink nodes, which move by about 0.2 V at
   each turn, so the spike is still about eight times the CP square.

Swing 0.674 Vpp
   Comparator delay and the amplifier's turn made VSW overshoot both window levels (0.190 to 0.864 V at tt,
   single-bench run). A cap_cmim across RD1 gives VSWD a phase lead that starts each turn early, and RD2 is 4%
   longer than RD1, which lifts the low turn so that the triangle sits near VMID at tt. Note that reltol=1e-3
   reads the swing about 15 mV low at these turns, so the swing was set with reltol=1e-4.

CHOP rising and falling delays apart
   Both RC stages of the new delay line saw the same edge, so their slower falling transitions added up and
   CHOP fell 0.7 ns later than it rose at delay code 15 (single-bench run at tt). An inverter between the
   stages gives each edge one rising and one falling RC transition.

Code 0 above 1.3 MHz at ff_cold
   The smaller swing and the shorter turn raised code 0 to 1.31 MHz at ff_cold (single-bench run). The
   reference is now 21 units and I0 26.3 units, one device each (12.5 uA and 29.8 nA a code at tt). Code 0 is
   1.265 MHz at ff_cold and code 1023 2.960 MHz at ss_hot, while the step at code 0 at ff_cold, about
   2.97 kHz from a two-point fit, stays thin.

The resonator was damped by rshunt
   The conversion and oscillator decks used `.option rshunt=1e9`, which puts 1 Gohm from every node to
   ground. The motional nodes swing about 87 V across the reactances of LM and CM, so the shunts damped the
   bench resonator to a few percent of its current within 2 us, and no conversion saw the resonance. No deck
   that holds the resonator uses rshunt. The whole readout's operating point converges without it from the
   oscillator's initial conditions and a few nodesets, and the plates keep their 10 Gohm leakage to VRET.

The oscillator started at code 0
   The co-simulated logic drives its outputs low until its first input event, so the operating point saw the
   DAC at code 0. The code then switched on a few picoseconds into the run, and the DAC's reference node,
   200 pF of unit gates, recovered with a time constant of about 5 us, so the period drifted through the
   window from 261 ns to 341 ns. Each DAC input of the conversion deck now holds the decoder's value for the
   first nanosecond, after which the logic drives it, and the code search runs the same deck with the logic
   idle.

XSPICE tightened the time step control of the whole circuit
   With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit. The
   conversion deck sets xtrtol=7, ngspice's own default, so the logic does not change the analog truncation
   control, which reltol sets instead (next note).

The high turn fired twice
   With the first-cut leaves, one period in about ten was 27 ns long, because the high turn reversed the
   ramp, let it rise again and reversed it a second time (conversion and oscillator-alone runs at tt, 0.5 ns
   largest step). The faster comparators and the current-starved latch outputs of this change show no double
   turn in 8 us runs at tt.

A loose tolerance moved the oscillator by 1.2%
   At reltol=1e-3 the oscillator alone at code 783 with the resonator on VSW ran at a mean period of 341.8 ns
   with 1.6 ns of scatter from period to period (trapezoidal method, 2 ns largest step, tt). At reltol=1e-4 it ran at 345.83 ns with 0.04 ns
   of scatter, and at reltol=1e-4 with a 0.25 ns step at 345.88 ns. A 4 ns step or a looser truncation
   control (trtol 20 or 70) with reltol=1e-4 gave the 1e-3 result again, and so did reltol=2e-4. The
   resonance's half bandwidth is 0.14%, so the conversions, the code search and the oscillator benches run at
   reltol=1e-4. At ff_cold, where the edges are fastest, a 2 ns largest step still scattered the period by
   1.5% from one period to the next (332 and 337 ns in turn, in a CP-alone conversion of the first CI run of
   this change), so the conversions take 1 ns.

Time step collapse at sharp edges
   Conversions stopped with "Timestep too small ... cause unrecorded" and a step of about 1e-21 s. Two causes
   were separated on reruns of run 4's stopped decks, one conversion at a time at tt and ff_cold.

   With the trapezoidal rule, the conversion 2% below the peak at tt stopped at 5.873 us, as the low comparator
   began to regenerate after a run of 1 ns steps. No resistor reported a voltage beyond its range, and 50
   Newton iterations a step (itl4=50) stopped at the same instant, so Newton did not run away. Every damped
   rule passed: gear read +6 and trapezoidal with xmu from 0.49 down to 0.4 read +5 to -3. The xmu runs damp
   the resonator as well (its fundamental fell from 0.926 to 0.867 of the phasor as xmu went from 0.5 to 0.4),
   while gear at 1 ns matched the trapezoidal rerun at 0.85 ns (+6, 0.928 and 0.926 of the phasor,
   2.83272 and 2.83229 MHz). The conversion deck now uses gear.

   With gear, the peak conversion at tt stopped at 7.560 us at a 1 ns step, where the zero-cross strobe had
   just started and a step of 1 ns spanned a clock edge. There every poly resistor reported a voltage beyond
   its range, so Newton's iterate had run away. ngspice does not restore the last solution after a failed
   step, and the kit's transistors, loaded through OSDI, start each retry from the node voltages of the last
   iterate, so every smaller step starts from the runaway point and fails too. This is a property of the
   simulator and the compiled models, and the deck cannot mend it. The same deck passed at 0.7 ns and 0.5 ns
   (-559 and -558), and the peak conversion at ff_cold passed at 1 ns and 0.5 ns (-555 both times). A
   conversion now starts at a 0.7 ns largest step, which costs about 5% more points than 1 ns because
   gear's truncation control sets the step almost everywhere, and a run that stops is run again at 0.5, 0.6
   and 0.85 ns, with each stop printed.

   In the first clean-clone run with gear (run 5 of the README) the peak conversions at tt and ss_hot and the
   in-phase rejection conversion at ff_cold still stopped in the discharge, the peak at tt at 0.7 and at
   0.5 ns. The strobe then came from the sine clock gated in the kit's cells, so nothing marked the instant
   a strobe edge began, and a step could span it. With the strobe taken again from the logic's clock gate
   through a bridge, every strobe edge begins at a breakpoint where ngspice restarts with a short step, and
   the same deck passed at 0.7 and at 0.5 ns, reading -606 both times as run 5 did at 0.6 ns. It costs
   108,520 time points against 96,738 (a discharge about 20% denser) and no reruns.

   In run 6 the peak and the 2%-below conversions at ff_cold stopped inside the window at 0.7 ns and read at
   0.5 ns, and run 7 stopped at the same instants, so conversions at ff_cold now start at 0.5 ns and fall back
   to 0.6, 0.7 and 0.85 ns. Run 8 had no stop at any corner.

Breakpoints of the logic's outputs set the discharge's time step
   Each edge of a bridge from the logic is a pair of breakpoints, and ngspice restarts the step at about 1 ps
   after each, so the zero-cross strobe cost about 40 time points a clock, 4,150 points per microsecond of
   discharge against 560 in the window at reltol=1e-3. The logic now gives the bench its clock gate's latched
   enable, and the bench gates its clock with the kit's NAND and inverter cells, so the strobe has no
   breakpoints. The latch alone, strobed that way, still takes about 50 points a clock at reltol=1e-4 against
   15 at 1e-3, so the discharge sets the cost of a conversion at the peak. With gear the bridge's strobe came
   back, because its breakpoints keep Newton from a runaway at the strobe's edges (see Time step collapse at
   sharp edges).

A code search that extrapolated too far
   At ff_cold the planned codes ran at 3.33 and 3.45 MHz, and the line through them put 2.89 MHz 120 codes
   below, where the conversion then ran at 2.98 MHz (first CI run of this change), because frequency is not
   linear in code over that span. The search now moves its pair of codes to the line's code until the target
   lies within the pair.

Window levels off their mean after the operating point
   The comparators' divider loads VRH by a current that follows VSW, so the operating point, taken with VSW at
   one level, left VRH a few millivolts off its running mean behind the bench's 1 kohm, and it would settle
   only with the 100 us time constant of 1 kohm and 100 nF. The conversion bench drives VRH and VRL through
   10 ohm.

The slow corners cannot reach 2% above the peak
   With VRH and VRL through 10 ohm, code 1023 runs at 2.904 MHz at ss_hot in the conversion bench, while the
   chain's conversion 2% above the peak needs 2.948 MHz, so the search put that target at code 1048 (code 1034
   at ss_cold) and the chain bench stopped there (run 2 of the README). The dco bench, whose references sit
   behind 1 kohm and sag a few millivolts, reads 2.945 MHz at code 1023 at ss_hot. The DAC's reference is now
   20.2 units instead of 21, so the unit current grew by 4%, and I0 is 25.3 units, which keeps code 0 where it
   was. In the conversion bench code 1023 then runs at 2.974 MHz at ss_hot and 3.004 MHz at ss_cold, which puts
   2.948 MHz at about code 1008 and 994 (single runs of the idle readout). The price is the step at ff_cold,
   2.927 kHz at code 1023 in the dco bench against 3 kHz. The spread of the top frequency over the corners,
   2.97 to 4.14 MHz, comes from the ramp capacitor's corners and the turn time, and leaves room for little
   more.

Turn spikes set the demodulated input
   Demodulated with CHOP over the window, the voltage across RREAD reads -13 to -19 uV for the CP square alone
   at every corner (run 2), although the readout converts the same square to a few codes. The spikes at the
   turns (about 2.5 mV for about 1 ns, twice a period, at a fixed phase to CHOP) make that figure; the
   amplifier and the transconductor do not pass them at full height. The readings are therefore checked
   against the demodulated input as the difference between the peak conversion and the CP square alone.

A mis-started resonator beat through the window
   Off the peak the motional current's fundamental over the window read 0.927 and 1.07 of its phasor (run 4,
   tt), and its amplitude period by period rose and fell by 8% through the window, a beat at the 2% offset
   between the drive and the resonance. The start state came from an ideal triangle at a quarter period, while
   the oscillator lags its own steady state by a few nanoseconds after the start from its initial conditions,
   and its turns move the fundamental's phase by about 0.1 rad against the triangle's. The code search now
   keeps VSW's first 25 harmonics over its settled periods, referred to the run's start, and the conversion,
   which starts VSW from the same level, takes the resonator's state from them.

The zero-cross latch costs most of a conversion at the peak
   At reltol=1e-4 with gear the discharge takes about 8,400 accepted time points a microsecond, about 84 a
   clock, against about 2,100 in the window (peak conversions at tt and ff_cold). Strobed every clock with its
   inputs equal, the latch alone took about 106 accepted points a clock at reltol=1e-4 and 34 at 1e-3 (1 us
   idle readout with the strobe held on). A tolerance set with ngspice's option command after a stop did not reach
   the resumed run. At reltol=3e-4 the oscillator ran 0.026% fast with 0.04 ns of scatter against 1e-4, and
   the conversion 2% below the peak read +2 instead of +6 and the peak conversion at ff_cold -528 instead of
   -555. A charge tolerance of 1e-13 C (chgtol, ngspice's default is 1e-14 C) cut the strobed latch's points
   by three, but the oscillator then ran 0.12% fast and the conversion 2% below the peak read -1. The
   conversions stay at reltol=1e-4 and the default charge tolerance.

The run-down read every clock
   Each strobe of the zero-cross latch costs about 85 to 105 accepted time points at reltol=1e-4 (discharge
   leaf alone with the kit's buffer on its clock, 1 us at tt: 106 points a clock with 100 ps clock edges, 81
   with 1 ns edges and no buffer, 85 without the set and reset inverters and the hold latch, 99 with the
   preamplifier replaced by sources), so the latch's own regeneration and precharge set the figure, and a
   reading of 600 took 622 strobes and about 60% of a peak conversion. The same deck shows the latch kicking
   the preamplifier's outputs from 1.15 to 1.51 V at each strobe, recovering over about 4 ns. The logic now
   reads the run-down every 16 clocks. Once it sees the crossing it turns POL over, runs the same current
   back and reads every clock, counting down, until the crossing is seen again. The return adds three clocks
   of latency, so the count starts at three, and each reading then matches that of a run-down read every
   clock. This departs from the plan, where the counter counts clocks until ZC flips. A behavioural Icarus
   bench outside the repository (ideal integrator and latch, 200 crossings from -40 to +306 codes) gave the
   same reading for both logics in 196 cases and one code apart in 4, at the rounding edges. Full scale is
   now 2044 clocks of run-down, against 2047. The sign phase strobes the latch in its last three clocks only,
   and READY no longer waits for the CHOP domain to let go of the window's end: the next conversion waits for
   it before arming its window instead. Single chain bench at tt, with the run-down change alone: the peak
   read -596 (run 8: -597) in 154,410 iterations against 383,089, and the conversions 2% below and above read
   +6 and 0 (run 8: +7 and -1). VOD's slopes before and after the turn-over were +13.64 and -13.65 mV/us, and
   the two lines met 0.34 ns after the clock edge, about the delay of the POL driver, with no step between them.

Start-up detector tripped early at ss_hot
   The DAC's start-up follower (MSU) was turned off by a 4/0.5 um detector (MSD) that took its 1 uA pull-up
   once ref passed about 0.19 V at ss_hot, well below the final ref of about 0.45 V. The 10 uA into 200 pF of
   unit gates then charged ref at about 0.05 V/us, the ramp ran at about a sixth of its code 0 current, and VSW
   had not finished its first swing 6.2 us after the supply ramp (startup bench). The detector is now one unit
   cell of the DAC (3.2/80 um, 16 fingers) against a pull-up of about 0.3 uA, so it trips at a fixed share of
   the final current at every corner. The startup bench then gave 1.01, 2.24, 2.86 and 0.68 us at tt, ss_hot,
   ss_cold and ff_cold (single-bench runs with that change alone).

Both steering switches off at each turn
   Q and QB cross near mid-supply, where none of the four steering switches of osc_ramp conducts, so for about
   0.2 ns at each turn the ramp source pulled ps up to 0.98 V and the sink pulled ns down to 0.05 V, and both
   then emptied into VG and VSW (turn deck at tt, code 783, 0.02 ns largest step). C_T ties VG to VSW within a
   nanosecond, so that charge moves VSW against the plates' 0.9 pF alone. Steering each switch pair from its
   own NOR or NAND pair, which makes the new path before the old one breaks, with edges slowed to 0.5 to 1 ns,
   brought the spike to 1.05, 1.38, 1.33 and 1.34 times the CP square at tt, ss_hot, ss_cold and ff_cold (dco
   bench). The slowed drivers lengthen the turn at ss_hot, where code 1023 fell from 3.017 to 2.961 MHz and
   the swing grew from 0.635 to 0.639 V, which the slow corners' range could not afford at first. What remains
   comes from ps and ns themselves, which move by 0.12 to 0.2 V between their two states. The drivers are now
   in the design together with the Miller feed of the next note, which gives ss_hot its range back.

VG moved at every turn
   The amplifier's first stage supplies C_C's current, C_C times VSW's slope, and that current changes sign at
   each turn, so VG sat about 13 mV apart on the two slopes and moved by that much after every turn, which
   added to the overshoot of both turns. osc_ramp now steers a copy of the ramp current, I/40 (about C_C over
   C_T), into the first stage's output (the port FEED of vsw_amp), into it while VSW falls and out of it while
   VSW rises. VG then sits at 0.368 V on both slopes (turn deck at tt), the swing's spread over the corners
   fell from 24 to 21 mV, and the dco bench reads 0.6148, 0.6318, 0.6149 and 0.6110 V at tt, ss_hot, ss_cold
   and ff_cold, with code 1023 at 3.042 MHz at ss_hot and a largest step of 2.942 kHz at ff_cold
   (single-bench runs in a copy of the tree). Holding ps and ns at one potential was tried in six ways and
   none was kept (see the turn spike's attempts).

Turn spikes in the in-phase square's figure
   Halving the rejection bench's in-phase square to 0.025 uA halved its codes at every corner (-178 to -90
   at tt, run 5 against run 6 of the README), while its demodulated figure across RREAD fell only from 6.04
   to 3.29 uV at tt and from 4.25 to 1.87 uV at ff_cold. The turn spikes, demodulated against VSW, add
   between -0.5 and +0.5 uV to that figure, so the rejection read within 1.2 dB of the full square's at every
   corner. The square is back at 0.05 uA, where that error is half as large.

Oscillator benches stopped at a turn
   In run 5 of the README, dco sample 3 and chop sample 7 at tt stopped with a collapsed step at about 0.85 and
   0.96 us, at a turn of the oscillator, with ngspice naming the IBIAS node. The dco deck, run again alone,
   stopped at the same instant at code 170 and passed at 0.7 and 0.5 ns largest steps. The dco and chop benches
   now take 0.7 ns, and the dco bench runs a stopped deck again at 0.5 ns. Run 8 had no stop in either bench.

Transconductor offset with a CHOP duty error
--------------------------------------------

The transconductor nulls its own output offset while EN is low. The dump switches then return each output
to the dump node through 40 kohm (RDP, RDN), so an offset current appears as a voltage between dsp and dsn.
A five-transistor amplifier of about 150 nA senses it and drives the reference gate gn and the far end of
its bias resistor (gnb) through two small switches, until the pair's output currents are equal. When EN
rises the switches open and gn holds the correction through the window. The amplifier's output is parked on
vgb while EN is high, and it senses dsp and dsn rather than the outputs, so it adds no load to the
integrator's inputs. Note that the null covers every offset ahead of the commutator (pair, sinks and gate
leakage drops), and that the loop is closed in the operating point of every bench that starts with EN low.

The case is the core_offset bench (row offset_duty_contrast, at least 10 dB). CHOP rises 0.25% of the
period late and falls 0.25% early, so it is low 1% of the period longer than it is high. MPP's threshold is
shifted by +5 mV and then by -5 mV (an instance parameter of the kit's transistor, which the pair takes as VA
5 mV higher or lower). Each of the two transients runs one window without signal, which stands for the
conversion 2% off the peak, and one window with the core_window bench's peak sine. A code is 0.12 mV of VOD,
and a reading of 0 counts as half a code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without signal, +5 / -5 mV (codes)
     - Peak, +5 / -5 mV (codes)
     - Worse contrast
     - Worse contrast without the null
   * - tt
     - -6.5 / +4.0
     - 691.3 / 701.4
     - 40.5 dB
     - 3.4 dB
   * - ss_hot
     - -7.2 / +1.3
     - 484.8 / 494.1
     - 36.6 dB
     - 3.5 dB
   * - ss_cold
     - -1.0 / +4.2
     - 786.5 / 791.2
     - 45.4 dB
     - 3.8 dB
   * - ff_cold
     - -6.5 / +11.8
     - 926.3 / 942.5
     - 38.0 dB
     - 3.1 dB

The figures with the null come from `signoff sim signoff/shuri.toml core_offset --corner CORNER` on commit
e4ea8b0. The last column comes from the same deck run with ngspice on the transconductor of commit 1e6cf98,
where the window without signal read -279 and +278 codes at tt (-197 and +197 at ss_hot, -307 and +308 at
ss_cold, -382 and +379 at ff_cold) and the peak 415 and 971 codes, so +5 mV is the worse sign. The runs
without signal are not the chain's conversions 2% off the peak, whose own residue (+6 at tt in run 9) comes
on top. At tt each run of the bench takes about 73,000 iterations and 67 s of analysis (ngspice's `rusage
all` on the same deck with the leaf of commit 00ec7f8).

The offset loop's stability was not measured as a margin. In the core_offset runs gn settles without
ringing after each window.

Residual offset of the sensing amplifier
   With the amplifier's input on the outputs and a 2/8 um NMOS mirror, the mirror's diode sat 0.115 V below
   the output at tt, and the loop left 0.55 mV between the pair's gates (operating point with EN low). A
   1/16 um mirror puts the diode near the output's 0.24 VDD, and with the 40 kohm sense resistors the
   residual is 0.04 to 0.06 mV at the four corners.

Integrator margin fell with the sensing amplifier on the outputs
   The amplifier's gates on outp and outn lowered the integrator's phase margin at tt from 75.39 to 74.76
   degrees (loop bench). It now senses dsp and dsn, which the open dump switches isolate from the outputs
   while EN is high, and the loop bench reads 75.37 degrees with that change alone.

The held correction drooped into a ramp
   With gn held on its 5 pF against 11 Mohm to vgb, the correction fell by about 8% over a window. The
   commutator does not cancel a ramping offset current even at an exact duty cycle, so with the CHOP edges
   nominal +5 and -5 mV left -3.6 and +3.5 mV of VOD (about 30 codes), more than the -2.0 and +1.9 mV that
   the transconductor left without the loop (diagnostic transients at tt). RHN now ends on gnb, which
   carries its own 8.4 pF and is driven with gn while EN is low. gn then moves by about 5 uV in a window
   against 0.5 mV on gnb (core_offset deck at tt).

Gate leakage drops made an offset with EN high
   About 55 pA of gate current flows out of each pair gate at tt, 0.6 mV across 11 Mohm. With gn's path to
   vgb twice as long as gp's, the pair read 0.69 mV of offset with EN held high, and the loop bench's
   integrator, closed only through 1 Mohm, stopped with its outputs 0.355 V apart. RHN and RNB are now
   5.5 Mohm each, so both gates see 11 Mohm to vgb. Doubling RHP instead cut Gm by 3.3% through the
   resistor's own capacitance on gp (core_gm bench at tt), so it was not kept.

Core figures before and after
   CCN grew from 5 to 5.6 pF so that gn's lower resistance adds no noise, and the fixed sinks are half as
   wide at the same current (Vov near 0.3 V), which lowers their noise. The table compares the leaf of
   commit 1e6cf98 with that of e4ea8b0 (`signoff sim signoff/shuri.toml BENCH --corner CORNER`, core_gm with
   `--samples 0`). With EN held high, the sampled gm_offset at tt is 0.389 mV sigma against 0.437 mV before
   (20 samples).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - core_gm.gm_us
        - 524.33 to 525.82
        - 413.25 to 414.25
        - 647.05 to 649.21
        - 630.55 to 632.55
      * - core_gm.hp_khz
        - 2.1635 to 2.1588
        - 2.0033 to 1.9987
        - 1.3573 to 1.3556
        - 2.7120 to 2.7049
      * - core_gm.gm_input_nv
        - 10.853 to 10.625
        - 13.998 to 13.721
        - 8.483 to 8.309
        - 8.849 to 8.655
      * - noise.input_nv
        - 2.4633 to 2.4516
        - 3.6041 to 3.5820
        - 2.0036 to 1.9967
        - 1.7938 to 1.7871
      * - loop.pm_deg
        - 75.39 to 75.49
        - 76.04 to 76.21
        - 81.91 to 82.01
        - 73.98 to 74.08
      * - loop.cm_pm_deg
        - 66.96 to 66.97
        - 68.27 to 68.19
        - 69.45 to 69.42
        - 64.55 to 64.58
      * - loop gm_cm_pm_deg_en
        - 94.72 to 93.78
        - 96.92 to 96.37
        - 96.72 to 95.90
        - 92.87 to 91.90
      * - loop gm_cm_pm_deg_dump
        - 78.12 to 92.87
        - 82.22 to 104.32
        - 80.69 to 87.42
        - 73.63 to 85.41

   The narrower sinks cost the lowest common-mode margin 0.08 degree at ss_hot and 0.03 at ss_cold, and the
   transconductor's own common-mode loop with EN high about 1 degree (with the null alone these read as
   before, to 0.01 degree). On core_window at tt, VOD reads 84.07 mV against 83.42, and linearity_pct reads
   -0.35% against +0.05%. The loop is closed during the four periods of in-phase input before the window,
   which is the likely cause, but it was not traced. The pair's drain-source headroom there is 200.1 mV
   against 204.9 mV.

Zero-cross offset storage
-------------------------

The zero-cross comparator in the discharge leaf is now three stages. The preamplifier (an NMOS pair of 6/1 um
at 4 uA a side into 100 kohm of rhigh, gain about 6.5 at the integrator's 0.375 VDD common mode) drives two
150 fF cap_cmim (CAZP and CAZN). While RST is high, two PMOS switches hold the far plates (az_p and az_n) at
vref, 0.6 VDD from an rhigh divider, so the capacitors store the preamplifier's output at the integrator's
reset state. The integrator shorts each input to its output during reset, so VOP and VON then differ only by
its own input offset, and the comparator afterwards trips where the charge on the integrating capacitors is
zero, which removes that offset as well. RST is the logic's reset of the integrator (20 clocks before every
window), so the readout's logic is unchanged. The switches open one inverter delay after RST falls, which
should be after the integrator's reset switches, although no run has resolved that order.

A cascoded NMOS stage (8/1 um pair at 4 uA a side, 65 kohm loads, gain about 5) follows the storage nodes
and drives the StrongARM latch, so the latch's kick stays off the storage nodes and the preamplifier. The
offset that remains is the second stage's and the latch's, divided by the gain ahead of each, with the
capacitive division of about 0.75 at az_p and az_n.

You can measure the residual offset with the front_zc bench (benches/front_zc.sp). The bench holds VOD at
60 mV, resets it to zero with RST high for 200 ns, holds 60 mV of the other sign for 5 us with the latch
idle, and then ramps VOD by 20 mV/us through zero while the latch is strobed at 100 MHz. The offset is the
mean of the trip points of a rising and a falling ramp, read at the strobe edges (0.2 mV apart), and the
hysteresis is their difference, which includes the strobe step and the preamplifier's lag. The table below
was made when the ramp was 10 mV/us (0.1 mV a strobe). With the present ramp the bench reads 0.2 mV of
hysteresis at tt, one strobe step, and offsets of -0.9 to +0.7 mV in three mismatch samples
(``signoff sim signoff/shuri.toml front_zc --corner tt --samples 3 -j 2`` on commit 379830e).

.. list-table:: Zero-cross figures on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Offset after storage, sigma of 20 mismatch samples (front_zc.zc_offset_mv)
     - 0.737 mV, -1.15 to +1.20 mV
     -
     -
     -
   * - Offset without mismatch
     - 0
     - 0
     - 0
     - 0
   * - Hysteresis, both ramps (front_zc.zc_hysteresis_mv)
     - 0.10 mV
     - 0.10 mV
     - 0.50 mV
     - 0.10 mV
   * - Preamplifier output kick at a strobe (front_zc.pre_kick_mv)
     - 11.5 mV
     - 8.2 mV
     - 4.1 mV
     - 16.4 mV
   * - Time until the kick is within 1 mV (front_zc.pre_recover_ns)
     - 7.4 ns
     - 7.6 ns
     - 7.5 ns
     - 6.9 ns

At 0.135 mV of VOD a code, 0.737 mV is 5.5 codes, against about 41 codes for the 5.6 mV of the comparator
without storage. The tt row comes from `signoff sim signoff/shuri.toml front_zc --corner tt -j 2`, and the
other corners from the same command with `--corner ss_hot`, `ss_cold` or `ff_cold` and `--samples 0`. The
hysteresis of 0.5 mV at ss_cold is a lag of about 25 ns at the bench's ramp, which shortens every reading at
that corner by about two codes whatever its sign. The kick figures are the preamplifier's positive output
after the strobe 3.5 mV below the crossing, and before storage the latch kicked that output from 1.15 to
1.51 V. `signoff sim signoff/shuri.toml front_discharge --corner tt --samples 0` gives 0.0506 mA of supply
current (0.0306 mA before), a resolving time of 0.83 ns for 0.1 mV, and 50.4 fF of input capacitance on VOP
(17.5 fF before). The same bench with `--corner ss_hot`, `ss_cold` and `ff_cold` and `--samples 0` resolves
0.1 mV in 1.44, 1.35 and 0.52 ns, with 50.1, 42.0 and 54.9 uA of supply current and 45.8, 56.9 and 55.1 fF
on VOP.

Preamplifier gain at the integrator's common mode
   The first cut kept the 2/1 um preamplifier at 2 uA a side into 150 kohm. At the 0.45 V common mode of the
   integrator's outputs its gain was 4.4, not 9, and the capacitive division at the storage nodes was 0.71,
   so the second stage's offset stood out, and the first six mismatch samples at tt read -1.1 to +1.75 mV
   (the run was stopped there). The pair is now 6/1 um, which is close to weak inversion at 4 uA.

Preamplifier lag
   With 200 kohm loads, the trip came two strobes after the crossing on both ramps (hysteresis 0.5 mV at tt),
   because the loads and the storage capacitors made a time constant of about 10 ns. The loads are 100 kohm
   at twice the current, which keeps the gain, and the hysteresis at tt is the 0.1 mV strobe step.

Latch offset set the residual
   With the preamplifier fixed, eight samples still read -2.2 to +1.6 mV. In the worst sample the latch's
   input (the second stage's output) read -55 mV at the trip, while the second stage's own offset was
   -2.9 mV at its output during reset, so the latch's 0.5/0.13 um cross-coupled pairs dominated. They are now
   2/0.26 um, which brought that sample to -1.15 mV and the latch's input at the trip to -29 mV. The latch
   input pair grew from 2/0.2 um to 4/0.4 um for the same reason.

Collapsed time step at a strobe
   One mismatch sample stopped at a strobe with "trouble with node ibias". The bench fed IBIAS from an ideal
   current source with no capacitance on the node. Both discharge benches now put 20 fF on IBIAS, which is
   the wire load of ib_dis in the macro.

Supply current in the operating point
   The operating-point supply current of the offset bench ranged from 35.7 to 64.1 uA over the mismatch
   samples, because the hold latch has no defined state in the operating point (see the tool notes on
   latches). The bench no longer prints it, and the supply current is taken from front_discharge's transient.

Leakage of the storage nodes
   az_p and az_n swing with the preamplifier's output, about 0.3 V each way when it is driven to its limit, so
   their switches leak differently on the two sides while a large VOD is held. At ss_hot the 5 us hold at
   60 mV left the trip point within the 0.1 mV strobe step. The hold of a conversion at the peak is about
   twice as long, and a long hold shortens readings of both signs alike, as the lag does, without moving the
   sign of a reading near zero.

`signoff sim benches/tools.toml readout --corner tt --out build/sim/readout` on this design read -594 at the
peak and 0 at 2% above it, with a contrast of 61.5 dB, against -595, 0 and 61.5 dB before the change. In
both conversions, which have no mismatch, VOD stayed at zero from the start of reset to the start of the
window, so the integrator holds VOP and VON together through reset. With mismatch they differ there by the
integrator's input offset, which the storage then removes too, and no conversion with mismatch was run. The peak conversion took 45,200 time points and
155,994 transient iterations (44,796 and 154,504 before), and the conversion 2% above 23,634 points and
81,681 iterations, so the storage and the second stage cost nothing that can be seen in the time step. The
run took 20 minutes of wall time and 31.7 CPU-minutes on a machine shared with other runs, with 1,084 s of
analysis for the peak conversion and 619 s for the other.

A stale trim was read without notice
   The held trim file of 21 December (code_2p89 = 767, delay code 0) was made before the DAC's unit grew, the
   ramp's steering changed and the run-down changed, and its code ran at 2.88 to 3.07 MHz across the chop
   bench's samples while the chain put 2.89 MHz at code 748. Nothing tied the file to the circuit it was made
   on. The trim search now writes a fingerprint of every subcircuit that it simulated (the cells as the
   benches include them and the hand-written levels), and the chain bench and the chop bench's post fail when
   any of them differs, so the trim is run again as the last step of every circuit change.

The swing at ss_hot was measured below 2.89 MHz
   The dco bench took the swing and the turn spike at code 783, which runs at 3.01 MHz at tt but at 2.57 MHz
   at ss_hot, where the swing read 0.6318 V against the 0.6324 V limit. The bench now takes its seventh
   transient point at the code that its first six put nearest 2.89 MHz at the run's own corner and sample,
   and measures both there. At ss_hot that is code 944, where the swing reads 0.6352 V. A fixed turn delay
   on a steeper slope would overshoot each level by more, which fits, but the cause was not traced. The turn spike
   reads 1.45 at ss_hot and 1.90 at ff_cold at the same codes (dco bench on commit b2e5f51). Neither is mended
   yet, and both stand in signoff/pending.

Start-up bench without an operating point at delay code 1
   With the held delay code at 1, the startup bench at ss_cold found no operating point at the foot of the
   supply ramp: gmin and source stepping failed, the transient operating point left VRH's 100 nF short of its
   level, and the oscillator ran between 0.11 and 0.45 V until the end of the record (run 10). The bench held
   the delay bits at VDD's final value from t = 0 while the supply itself started at 0 V, which no logic on
   the same supply can do. The delay bits now ramp with the supply, and the same deck starts in 2.55 us at
   ss_cold with code 1, as it did with code 0.

The CHOP line stepped 0.24 ns a code
   With a faster mid comparator (attempt 3 in doc/attempts/chop_placement.rst, commit c180086), the delay line
   as on main stepped about 0.24 ns a code at code 748 and tt, not 0.2 ns, and the CP residue's null would have
   sat near delay code 5. The 4/2 um driver's resistance is about a third of the step, so cutting the 0.9 k
   resistors to 650 ohm gave only 0.21 ns a code. A driver and first receiver of 8/4 um with 0.9 k gave about
   0.16 ns a code and put the null near code 8. The change left again with the rest of attempt 3.

A lead switched by Q and QB raised the swing at ss_hot
   The mid comparator's lead, a current that Q and QB steer into the first stage's loads, raised the swing at
   ss_hot from 0.63520 to 0.63560 V and the turn spike from 1.45 to 1.48. Switches of 1/0.5 um load Q and QB,
   which drive the ramp's switches, and delay the turn. A step in the first stage's drains also reaches VMID
   through the pair. Steering the current into the second stage's loads through 0.3/0.13 um switches left
   the swing at 0.63522 V and the spike at 1.44 (copies of the dco bench's swing deck, code 945).

The steered lead shrank at ss_cold
   A lead steered into the mid comparator's second stage is the current over the first stage's gain and the
   second pair's transconductance, which both grow at -40 C. It fell from about 4.3 mV at tt to 2.2 mV at
   ss_cold, and CHOP's mean lag at ss_cold moved by 1.45 ns against tt. Not fixed. A lead that holds its
   millivolts over temperature (a ratio of resistors, or a current that tracks the stages' transconductance)
   is still needed, and attempt 3 was not kept.

Each dco point spent a period settling
   Every transient point of the dco bench started from the operating point, where VMID sits 3.5 mV below the
   value that it has at the same phase once the oscillator runs, because the comparators' inputs pull it along
   with VSW. The first period at ff_cold came out 1.3e-3 long and was left out, so each point ran 3.2 to 4.7
   periods. Code 1023 still runs first from the operating point. Each lower code now starts with VMID, VCM, VG,
   FEED and the ramp's steering nodes forced with .ic to values on a line in the DAC current through the two
   codes above it, its run ends at the second fall through 0.70 V, 1.6 periods after the start, and its period
   is the mean of one whole period on each slope. The swing code is run as before. The bench took 58,366
   transient iterations at tt and 61,554 at ff_cold against 103,041 and 109,588, with the same figures within
   3e-5 in frequency (single-bench runs of commit 0d9d15a against commit 8f364fb).

   Four settings failed on the way. Forcing VMID moved VRH and VRL by about 40 uV in the operating point, which
   their 100 us time constant kept for the whole run, and every period came out 5.5e-5 long at ff_cold, so VRH
   and VRL are forced to code 1023's operating point. Without the steering nodes the first high turn came
   0.1 ns late at ss_cold and code 683's two periods differed by 2.3e-4, because those nodes float between
   turns and the operating point put them 0.1 to 0.2 V away from where a turn leaves them. A 1 ns largest step
   read code 1023 at ff_cold 1.4e-4 slow and saved only 5 to 11% of the iterations, so the runs stay at
   0.7 ns. The swing code started from running values and run for two periods read the turn spike at ff_cold
   at 1.85 against 1.90, because at 0.5 ns the spike scatters between 1.80 and 1.90 of the square from one top
   turn to the next and the figure is the largest over the record. Code 1023 keeps its first and last rising
   periods, because at ff_cold its periods scatter by up to 1.6e-4 from one to the next.

Transconductor pair out of saturation at ff, 125 C and 1.08 V
   At the ff_hot_low crossing the chain's in-phase gain fell to 13.4 codes a microvolt, and core_window read
   45.0 mV of VOD against 69.9 mV at ss_hot_bcs, although core_gm put both Gm within 5% (388 and 405 uS).
   Leakage was ruled out first. In the core_window deck at ff_hot_low with the peak sine and the discharge
   leaf added with DIS low, the off reset, commutator and dump switches on IOP and ION carried under 10 pA
   each, the integrator's input gates 17 pA and the discharge leaf's steering switches 0.3 pA, against about
   46 nA of signal a side. The run-down that followed fell at 15.19 mV/us before and after the fix below.

   The pair's gates sat at 0.24 VDD, and at ff and 125 C its VSG is only 0.24 V, so the tail stood 92 mV
   above the outputs, under the pair's VDsat of 148 mV. Each pair transistor then had 67 uS of output
   conductance, against 9.9 uS at ss_hot_bcs (operating point with EN low). In the window the outputs carry
   about 0.37 mV of the 2.89 MHz signal between them, the error of the integrator's virtual grounds, and that
   conductance returned it as a current against the signal. Demodulated with CHOP over the window, the pair's
   current was 64 nA for 0.2 mV between its gates, against 93 nA at ss_hot_bcs. The same conductance let the
   offset null settle 0.54 mV away from the pair's balance, because the null sees the outputs on the dump
   resistors 2.4 mV apart, and the held correction then drifted the window without signal by -1.14 mV.

   Commit cff748f places the gates at 0.32 VDD (RCM 13 kohm, RGB 76 kohm) and leaves vcm where it was, so
   the pair has 174 mV at ff_hot_low and the tail keeps 0.29 V at ss_cold against its VDsat of 0.20 V. Two
   follow-on changes keep the other rows where they were:

   - With the pair saturated its gate capacitance fell, and the high-pass corner at ff_hot_low rose from
     3.99 to 4.0004 kHz. RHP, RHN and RNB are 3% longer, which gives 3.88 kHz.
   - The null amplifier's output must now sit at 0.32 VDD while its mirror diode stayed near 0.21 VDD, and
     the mismatch of their drain voltages moved the null's residue from 0.04 to 0.12 mV at tt (operating
     point). core_offset then read 36.9 and 34.1 dB at tt and ss_hot. RAS (670 kohm of rhigh) under the
     mirror's shared sources lifts the diode by about 0.1 V.

   The change is not in the design yet. It moves the transconductor, so the trim search must run on it, and
   it was taken out with the signal path's longer delay (next note) after run 12, whose trim held both.
   No transistor was added or resized, and the leaf gained one resistor. The table compares a2aded4 with
   cff748f at the locked corners (`signoff sim signoff/shuri.toml BENCH --corner CORNER --samples 0`).
   The before column of core_window and core_gm comes from the same decks with a2aded4's cells, and that
   of core_offset, loop and noise from run 11, whose core is the same.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - core_window.vod_mv
        - 84.07 to 85.05
        - 59.13 to 60.27
        - 94.57 to 94.95
        - 112.98 to 114.99
      * - core_window.pair_vsd_mv
        - 200.1 to 295.7
        - 173.4 to 260.2
        - 294.5 to 382.1
        - 186.1 to 290.6
      * - core_window.gm_tail_vsd_mv
        - 548.9 to 455.2
        - 490.5 to 406.5
        - 372.9 to 288.4
        - 645.3 to 542.4
      * - core_gm.gm_us
        - 525.8 to 529.8
        - 414.3 to 416.8
        - 649.2 to 650.5
        - 632.6 to 641.6
      * - core_gm.hp_khz
        - 2.159 to 2.094
        - 1.999 to 1.940
        - 1.356 to 1.315
        - 2.705 to 2.624
      * - core_gm.gm_input_nv
        - 10.63 to 10.53
        - 13.72 to 13.58
        - 8.31 to 8.27
        - 8.66 to 8.53
      * - core_offset.contrast_db
        - 40.4 to 42.3
        - 36.6 to 39.2
        - 45.4 to 40.6
        - 38.0 to 38.8
      * - loop.pm_deg
        - 74.8 to 74.6
        - 75.6 to 75.1
        - 81.3 to 81.2
        - 73.3 to 73.1
      * - loop.cm_pm_deg
        - 66.7 to 66.7
        - 67.9 to 68.0
        - 69.1 to 69.2
        - 64.2 to 64.3
      * - noise.input_nv
        - 2.45 to 2.45
        - 3.58 to 3.58
        - 2.00 to 2.00
        - 1.79 to 1.79

   The offset row's worst corner rises from 36.6 to 38.8 dB, while ss_cold falls by 4.8 dB, because a
   fixed lift of the diode cannot follow both its VGS and the divider over the corners. The integrator's
   phase margin falls by up to 0.5 degree.
   front_amp (the leaf's load on VA) reads as before, and front_bias, front_discharge and front_zc hold no
   transconductor. The crossing runs, with the chain at
   ff_hot_low, are in doc/runs/crossings.rst. The held trim file still records the transconductor of
   a2aded4, so the chain and chop benches stop until the trim search is run again on this circuit, and no
   chain ran at the locked corners.

Larger steps in the zero-cross and start-up benches
   The zero-cross bench's 5 us hold is quiet, and at a 10 ns largest step it read the same figures as at
   2 ns in three mismatch samples with a fifth fewer iterations. In run 13 sample 19 stopped with a collapsed
   time step ("trouble with node ibias") at 5.665 us, inside the ramp, so the bench is back at 2 ns. The
   start-up bench at a 2 ns largest step read tt and ss_cold within 1 ns of the 1 ns runs, but stopped the
   same way at ff_cold, 1.36 us after the start (single-bench runs on commit 379830e), so it stays at 1 ns.

Off DAC switches leaked into OUT when hot
   An off cell's switch in dco_dac had its gate and its source at 0 V, so with fast transistors at 125 C each
   one leaked about 2 nA into OUT (0.07 LSB). At a unary boundary three more switches turn off, so those steps
   grew to 1.2 LSB and the largest step read 3.409 kHz at ff, 1.32 V, 125 C (signoff/ff_hot.toml on commit
   1db64d0). A PMOS on the same bit now steers each off cell's current from VDD, which keeps the off switch's
   gate well below both its ends: every step lies within 0.99 and 1.01 LSB there, and the largest step reads
   2.884 kHz (signoff/ff_hot.toml, run 15). Longer NMOS switches (0.5 and 1 um) did not mend it: in the same
   DAC sweep at ff, 1.32 V, 125 C they raised the boundary steps to 2.0 LSB, which points to a lower threshold
   of the kit's long NMOS (not simulated alone).
