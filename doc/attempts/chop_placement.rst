CHOP placement attempts
=======================

The row chop_placement asks that every CHOP edge of the chop bench's 20 mismatch samples at tt lies within
0.25% of the period of the triangle's mid-point crossing plus the nominal delay. Runs 8 and 9 read a worst
placement of 0.518%, with 7 of 20 samples outside, with the mid comparator (the window pair's cell) watching
VSW against VMID, the ladder's level. Each attempt below names the run that measured it.

Attempt 1: reference from the triangle's own peak and trough
   Commit 2cec818 (kept in the history, not in the design) added a leaf mid_reference that samples VSW's
   peak and trough on two matched 0.5 pF capacitors, joins them to a third from the low turn to the rising
   crossing, and drives the mid comparator's reference through a unity-gain buffer, and a leaf
   mid_comparator with a pair of four times the window pair's area (32u/2u) and twice the current in its
   later stages. The delay line was unchanged.

   The held trim file described the earlier circuit, so for this run the bench read dly_code = 0 and a
   nominal delay of 3.680 ns, the mean CHOP lag of this circuit at code 748 and tt without mismatch:

   ``signoff sim signoff/shuri.toml chop --corner tt -j 2 --out build/sim/chop_1``

   ======  ==========  ======  ==========  ======  ==========  ======  ==========
   Sample  worst (%)   Sample  worst (%)   Sample  worst (%)   Sample  worst (%)
   ======  ==========  ======  ==========  ======  ==========  ======  ==========
   1       0.1736      6       0.1385      11      0.0584      16      0.2725
   2       0.2496      7       0.3518      12      0.3433      17      0.1194
   3       0.2234      8       0.3644      13      0.0713      18      0.0373
   4       0.1661      9       0.0753      14      0.1682      19      0.1482
   5       0.1053      10      0.2782      15      0.2686      20      0.2010
   ======  ==========  ======  ==========  ======  ==========  ======  ==========

   Worst 0.364% (sample 8), 6 of 20 outside. Not met. The rising and falling edges still split about the
   nominal delay, by up to 1.2 ns each way, and half the split has a standard deviation of 0.44 ns over the
   samples, about 1.6 mV of reference error at the 3.6 mV/ns slope, against about 0.85 mV that the areas of
   the comparator's and the buffer's pairs give. The rest was not traced.

   Without mismatch at tt, CHOP followed the mid-point crossing by 3.29 ns rising and 3.94 ns falling at
   code 748 and by 3.51 and 3.78 ns at code 100, so the mean lag moved by 0.04 ns over the band, against
   3.83/3.86 and 3.79/6.73 ns with the ladder's reference. The triangle's own mid-point had stood 2.6 mV
   above VMID at code 748 and 3.9 mV above it at code 100.

   The attempt was not kept. The buffer's systematic offset, zeroed at tt by a resistor in its mirror, was
   -28 mV at ss_hot, -5.8 mV at ss_cold and +4.5 mV at ff_cold (the buffer alone with its input at 0.53 V),
   which would split CHOP's edges at those corners by several nanoseconds. The averaging capacitor had no
   defined start in an operating point. VSW stepped by a few millivolts when a sampler started tracking,
   just before CHOP's edges. The two leaves added 68 transistors to the oscillator, which every oscillator
   and whole-readout run pays for.

Attempt 2: direction-selected mid reference and a faster mid comparator
   Before this attempt CHOP lagged the triangle's mid-point crossing by 3.8 ns at delay code 0, of which
   the mid comparator took 3.1 ns and the delay line 0.76 ns (a copy of the chop deck at code 748, tt,
   no mismatch). The CP residue's null lies near a lag of 3.74 ns, so it sat below code 0, and the lag
   grew by 1.4 ns on average from code 748 to code 100 (design review, finding X7).

   The attempt changes three cells and adds four transistors to the oscillator, while the delay line loses
   eight:

   ==============  ============================================================  ===========
   Cell            Change                                                        Transistors
   ==============  ============================================================  ===========
   chop_delay      The first receiver drives the second RC stage, and CHOP       52 to 44
                   takes one output inverter. The stages still see opposite
                   edges. Drivers of 8/4 um and 680 ohm give about 0.13 ns a
                   code.
   mid_reference   New leaf. Two rhigh dividers from VRH and VRL meet at VMID    4
                   and give VMID plus and minus 3.8 mV. Transmission gates
                   driven by Q and QB select VMID less 3.8 mV while VSW rises
                   and VMID plus 3.8 mV while it falls.
   mid_comparator  New leaf in place of osc_comparator at xmid. The pair keeps   15 (as before)
                   its size, the first stage has twice the current and the
                   later stages four times, about 340 uA in all.
   ==============  ============================================================  ===========

   The offset moves each crossing early by 3.8 mV over the slope, which cancels the part of the
   comparator's delay that grows as the slope falls. The offset is a ratio of VRH - VRL and does not
   depend on the corner.

   Delay code against lag at code 748, tt, no mismatch (mean of the rising and falling edges, as
   measure.chop_delays reads them, from a copy of the chop deck with the delay code swept):

   ==========  ===================================  ===================================
   Delay code  Line change alone (commit c562b2f)   Whole attempt (commit 97a7b1d)
   ==========  ===================================  ===================================
   0           3.542 ns                             2.720 ns
   7           5.152 ns                             3.589 ns
   8           5.439 ns                             3.770 ns
   15          7.215 ns                             4.829 ns
   ==========  ===================================  ===================================

   The line alone cannot reach the null at code 7 or 8, because the comparator takes 3.1 ns of the 3.74 ns.
   With the whole attempt the null falls at about code 7.8.

   The chop bench was run with a local trim file (delay code 8, nominal delay 3.765 ns, the mean lag at
   code 767 at tt without mismatch):

   ``signoff sim signoff/shuri.toml chop --corner tt -j 2 --out build/sim/chop2_20``

   ======  ==========  ======  ==========  ======  ==========  ======  ==========
   Sample  worst (%)   Sample  worst (%)   Sample  worst (%)   Sample  worst (%)
   ======  ==========  ======  ==========  ======  ==========  ======  ==========
   1       0.0573      6       0.1755      11      0.1435      16      0.2273
   2       0.1017      7       0.5166      12      0.0992      17      0.1164
   3       0.1511      8       0.1832      13      0.2598      18      0.1575
   4       0.1761      9       0.1083      14      0.2132      19      0.0695
   5       0.0702      10      0.2678      15      0.2586      20      0.0969
   ======  ==========  ======  ==========  ======  ==========  ======  ==========

   Worst 0.517% (sample 7), 4 of 20 outside. Not met. The mean lag is now the same in every sample within
   0.03 ns, and the rising and falling edges split by 0.65 ns rms about it (0.83 ns before). The split follows
   the triangle's own mid-point (r = 0.80, 0.23 ns per mV, mid-point spread 2.3 mV rms). Sample 7's triangle
   sits 8 mV above the typical one, and its edges lag by 2.05 and 5.46 ns. What remains after the mid-point
   is taken out is 0.39 ns rms, about 1.45 mV, the mid comparator's own offset. A reference that follows the
   triangle is therefore still needed. A lower offset alone can't meet the row. Each sample took about
   15,100 iterations and 64 s of analysis (``rusage all``).

   Chop bench without mismatch at the other corners, with the same trim
   (``signoff sim signoff/shuri.toml chop --corner ss_cold,ff_cold --samples 0 -j 1 --out build/sim/chop_corners``
   and ``--corner tt,ss_hot --out build/sim/chop_nom``):

   =======  =========  ===========  ============  ===========
   Corner   Frequency  Rising lag   Falling lag   placement
   =======  =========  ===========  ============  ===========
   tt       2.982 MHz  3.874 ns     3.656 ns      0.040%
   ss_hot   2.546 MHz  5.431 ns     5.477 ns      0.448%
   ss_cold  2.537 MHz  7.742 ns     9.465 ns      1.452%
   ff_cold  3.471 MHz  3.232 ns     2.923 ns      0.296%
   =======  =========  ===========  ============  ===========

   The circuit before this attempt, run the same way at delay code 0 (a copy of the chop deck in an
   export of the earlier commit), lagged by 3.825 and 3.824 ns at tt, 4.564 and 5.799 ns at ss_hot,
   3.652 and 5.229 ns at ss_cold and 3.099 and 3.010 ns at ff_cold. Against tt, the mean lag of this attempt
   moves by +1.69 ns at ss_hot (+1.36 ns before), +4.84 ns at ss_cold (+0.62 ns before) and -0.69 ns at
   ff_cold (-0.77 ns before). The shift at ss_cold was not traced. The likely cause is the mid comparator,
   whose pair at twice the first-stage current needs more gate drive, which leaves its tail little headroom
   at the 0.53 V input level at ss_cold and 1.08 V.

   At tt without mismatch, delay code 8 (a copy of the chop deck run for 2.4 us), CHOP lags by 2.473 and
   4.959 ns at code 100 (1.332 MHz) and by 3.872 and 3.667 ns at code 748 (2.936 MHz). Against the
   nominal 3.765 ns that is 0.172% and 0.031% of the period. The mean lag is 3.72 ns at code 100 and
   3.77 ns at code 748, so it no longer depends on the slope. The split at code 100 follows the triangle's
   mid-point, which sits 2.7 mV higher there than at code 748.

   The dco bench (``signoff sim signoff/shuri.toml dco --corner tt,ff_cold,ss_hot --samples 0 -j 2 --out build/sim/dco2``):

   ========  =========  =========  =========  =========  =========  ==========
   Corner    swing (V)  f_low      f_high     step_min   step_max   turn_spike
   ========  =========  =========  =========  =========  =========  ==========
   tt        0.61355    1.079 MHz  3.604 MHz  2.396 kHz  2.535 kHz  1.25
   ff_cold   0.60957    1.252 MHz  4.200 MHz  2.806 kHz  2.948 kHz  2.18
   ss_hot    0.63374    0.942 MHz  3.048 MHz  1.935 kHz  2.189 kHz  1.44
   ========  =========  =========  =========  =========  =========  ==========

   The swing at ss_hot is 1.3 mV above its row's 0.6324 V, and the turn spike grew at every corner
   (1.06, 1.38 and 1.38 in run 9 of the README at tt, ss_hot and ff_cold). The start-up at ss_cold
   (``signoff sim signoff/shuri.toml startup --corner ss_cold --out build/sim/startup2``) takes 2.552 us.

   A chop sample costs about 15,100 iterations against 14,870 before at tt, with four fewer transistors in
   the oscillator. The attempt is not kept, because it fails the swing at ss_hot, raises the turn spike,
   and shifts CHOP at ss_cold. The line change alone (commit c562b2f, 900 ohm and the earlier 4/2 um
   drivers) stays in the design, and puts the null near code 1.

Notes
-----

A larger mid comparator pair moved the reference with VSW
   A pair of four times the area (32/2 um) on VMID, with twice the later stages' current, put the rising
   CHOP edge 3 ns later than the falling one at code 748, moved the triangle's mid-point down by 6 mV and
   grew the swing to 0.627 V (copy of the chop deck, tt). VMID followed VSW by about 18 mV peak to peak,
   because the pair's gate charge changes with the common source node, which follows VSW, and VMID sits
   behind the ladder's 52 k. VMID is also the low window comparator's reference, and the low turn moved as
   well. The pair therefore keeps the window pair's size. Note that even with that pair VMID follows VSW by about
   10 mV peak to peak (copy of the chop deck with the select, tt), which adds to the comparator's lag.

The delay line's step grew when the receiver drove the second stage
   With the first receiver driving the second stage directly, its slow input edge made the step grow from
   0.2 to 0.25 ns a code at 900 ohm. The step is set mostly by the drivers' resistance against the 73 fF
   unit, the smallest cap_cmim, so the drivers were doubled to 8/4 um and the resistor cut to 680 ohm,
   which gives 0.12 to 0.16 ns a code.

The reference select raised the turn spike
   The transmission gates of mid_reference switch at every turn. The swing deck of the dco bench at tt
   (code 729, its own post's figure recomputed from the record) read a spike ratio of 1.11 with the former
   oscillator level, 1.10 with mid_comparator on VMID and no select, 1.20 with the select and
   osc_comparator, and 1.25 with both. The select therefore raises the spike, and the path from it to VSW
   was not traced. Not fixed in this attempt.

The faster mid comparator grew the swing at ss_hot
   In the swing deck of the dco bench at ss_hot (code 941) the swing read 0.6356 V with mid_comparator on
   VMID and no select, against 0.6318 V in run 9. Its tails put three times the former gate area on VBN,
   which the window comparators share, but the cause was not traced. Not fixed in this attempt.
