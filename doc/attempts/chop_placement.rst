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

Attempt 3: mid comparator with its own bias and a steered lead
   On main (commit 8f364fb) the mid comparator is the window pair's cell on VBN, and CHOP lags the triangle's
   mid-point crossing by 3.69 ns at delay code 1 (code 748, tt, no mismatch, 13,859 iterations:
   ``signoff sim signoff/shuri.toml chop --corner tt --samples 0 --out build/sim/base_tt``).

   The attempt gives the mid comparator a leaf of its own and strengthens the first stage of the delay line.
   It adds five transistors to the oscillator:

   ==============  ============================================================  ===========
   Cell            Change                                                        Transistors
                                                                                 (main)
   ==============  ============================================================  ===========
   mid_comparator  New leaf at xmid. osc_comparator's pair, loads and stages     20 (15)
                   on a bias branch of its own (a 4/2 um PMOS from IBIAS into
                   a 2/2 um NMOS diode), so VBN carries only the window pair.
                   MNO sinks 3.2 uA, and two 0.3/0.13 um switches driven by Q
                   and QB steer it into one of the second stage's loads.
   chop_delay      The input driver and the first receiver grow from 4/2 to      44 (44)
                   8/4 um. The 0.9 k resistors stay.
   ==============  ============================================================  ===========

   The pair stays NMOS. A 16/1 um PMOS at 24 uA with its gate at 0.53 V needs its source at 1.13 V at
   ss_cold (bulk tied to the source), above the 1.08 V supply, while the NMOS pair's common source sits at
   0.16 V there (operating point of the device alone). The pair keeps the window pair's area, because a
   larger gate moves VMID with VSW (see the notes below).

   The steered current pulls the second stage toward OUT high while VSW rises (QB high) and toward OUT low
   while it falls (Q high). CHOP therefore leads by an offset over the slope, which cancels the part of the
   comparator's delay that grows as the slope falls. Q and QB switch only at the turns. The steering was first
   put into the first stage's loads (commit c180086), which raised the swing at ss_hot, and was then moved
   into the second stage through the smallest switches (commit eac8d90, see the notes).

   All figures below are from commit eac8d90 with a provisional trim file, written by hand and not by a CP
   residue search: delay code 8 and a nominal delay of 3.633 ns, the mean lag at code 748 and delay code 8
   at tt without mismatch. The file's circuit lines were written with ``fingerprint.record_lines`` from the
   cells as the benches include them.

   Delay code against the mean lag at code 748, tt, no mismatch (copies of the chop deck with the delay
   code changed):

   ==========  ==========
   Delay code  Mean lag
   ==========  ==========
   0           2.389 ns
   7           3.424 ns
   8           3.633 ns
   15          4.863 ns
   ==========  ==========

   The line steps 0.165 ns a code on average. Main's CP residue nulls between delay codes 1 and 2, at a lag
   of about 3.64 to 3.74 ns depending on how the lag is read, so the null of this circuit is estimated at
   delay code 8 to 8.5. The trim search was not run.

   At tt without mismatch and delay code 8 (copies of the chop deck run for 2.4 us), CHOP lags by 2.29 and
   5.02 ns at code 100 (1.330 MHz) and by 3.70 and 3.59 ns at code 748 (2.929 MHz). The mean lag is 3.652 ns
   at code 100 and 3.633 ns at code 748, so it does not depend on the slope. Against the nominal 3.633 ns the
   placement is 0.184% at code 100 and 0.019% at code 748. The split at code 100 follows the triangle's own
   mid-point, as in attempt 2.

   Chop bench without mismatch at the corners
   (``signoff sim signoff/shuri.toml chop --corner ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/sim/a3c_corners``,
   tt from ``--corner tt --out build/sim/a3c_tt``):

   =======  =========  ==========  ===========  =========  ===========  ==========
   Corner   Frequency  Rising lag  Falling lag  Mean lag   Against tt   placement
   =======  =========  ==========  ===========  =========  ===========  ==========
   tt       2.929 MHz  3.697 ns    3.591 ns     3.633 ns                0.019%
   ss_hot   2.503 MHz  3.729 ns    4.922 ns     4.325 ns   +0.69 ns     0.323%
   ss_cold  2.495 MHz  4.294 ns    5.879 ns     5.087 ns   +1.45 ns     0.561%
   ff_cold  3.410 MHz  3.173 ns    3.000 ns     3.104 ns   -0.53 ns     0.216%
   =======  =========  ==========  ===========  =========  ===========  ==========

   Main moved by +1.36, +0.62 and -0.77 ns at the same corners (attempt 2's record). The shift at ss_cold
   comes from the lead. With the steered current off (a copy of the chop deck with MNO's gate at VSS) the
   mean lag is 4.810 ns at tt and 5.804 ns at ss_cold, so the lead takes 1.18 ns at tt (about 4.3 mV at
   the slope) but only 0.72 ns at ss_cold (about 2.2 mV). An offset steered into the second stage is the
   current over the first stage's gain and the second pair's transconductance, both of which grow at -40 C.
   A lead that held its millivolts at ss_cold would put the shift near +0.8 ns.

   The dco bench (``signoff sim signoff/shuri.toml dco --corner tt,ss_hot,ff_cold --samples 0 -j 2 --out build/sim/a3c_dco``):

   ========  ====  =========  =========  =========  =========  =========  ==========
   Corner    Code  swing (V)  f_low      f_high     step_min   step_max   turn_spike
   ========  ====  =========  =========  =========  =========  =========  ==========
   tt        731   0.61456    1.077 MHz  3.596 MHz  2.391 kHz  2.530 kHz  1.1015
   ss_hot    944   0.63520    0.940 MHz  3.042 MHz  1.931 kHz  2.184 kHz  1.4437
   ff_cold   566   0.61024    1.249 MHz  4.192 MHz  2.804 kHz  2.940 kHz  1.8900
   ========  ====  =========  =========  =========  =========  =========  ==========

   The periods decks took 86,345, 84,743 and 86,953 iterations and the swing decks 18,324, 14,954 and 21,587.
   Main's comparator, in copies of the same swing decks with osc_comparator at xmid, reads 0.61457 V and
   1.1035 at tt (code 731), and 0.61026 V and 1.8315 at ff_cold (code 566). At ss_hot main reads 0.6352 V at
   code 944 (signoff/pending), and 0.63520 V and 1.4527 at code 945 in the same kind of copy. The swing is
   therefore unchanged and the spike is lower at tt and ss_hot, but at ff_cold it is 0.06 higher than main's
   comparator at the same code, though below main's own bench figure of 1.90 at its code.

   The start-up at ss_cold (``signoff sim signoff/shuri.toml startup --corner ss_cold --out build/sim/a3c_startup``)
   takes 2.554 us (2.55 us on main) in 23,437 iterations.

   The chop bench with mismatch (``signoff sim signoff/shuri.toml chop --corner tt -j 2 --out build/sim/a3c_chop20``):

   ======  ==========  ======  ==========  ======  ==========  ======  ==========
   Sample  worst (%)   Sample  worst (%)   Sample  worst (%)   Sample  worst (%)
   ======  ==========  ======  ==========  ======  ==========  ======  ==========
   1       0.1649      6       0.0870      11      0.2015      16      0.4034
   2       0.4251      7       0.6766      12      0.0469      17      0.0619
   3       0.1688      8       0.0292      13      0.3996      18      0.2871
   4       0.0640      9       0.3088      14      0.0420      19      0.3816
   5       0.3231      10      0.2046      15      0.0681      20      0.0607
   ======  ==========  ======  ==========  ======  ==========  ======  ==========

   Worst 0.677% (sample 7), 8 of 20 outside. Not met, and worse than main's 0.524% with 7 outside (run 11).
   The rising and falling edges split by 0.59 ns rms about each sample's mean (0.65 ns in attempt 2), but the
   mean lag itself now varies by 0.19 ns rms over the samples (0.03 ns in attempt 2). Sample 7 is again the
   worst, with edges at 1.41 and 5.93 ns. The cause of the spread in the mean was not traced. A sample took
   14,939 iterations and 52 s of analysis on average (``rusage all``).

   The attempt is not kept. It meets the delay code centre and the band, leaves the swing at ss_hot where it
   was, and starts at ss_cold, but CHOP's mean lag at ss_cold moves by 1.45 ns against tt, the turn spike at
   ff_cold is higher than main's comparator gives at the same code, and the placement with mismatch is worse.
   Commit 6c95366 restores main's mid comparator, delay line and trim file.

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

Main's delay line steps 0.24 ns a code
   With the first version of this attempt's comparator (commit c180086) and main's line (4/2 um driver and
   receiver, 0.9 k), copies of the chop deck at code 748 and tt read mean lags of 2.500, 4.394 and 6.172 ns at
   delay codes 0, 8 and 15, about 0.24 ns a code rather than 0.2. The null would then have sat near delay
   code 5. Cutting the resistors to 650 ohm gave only 0.21 ns a code, because the driver's resistance is
   about a third of the step. Doubling the driver and the first receiver to 8/4 um with 0.9 k gave
   2.512, 3.758 and 4.989 ns, about 0.16 ns a code.

The lead steered into the first stage raised the swing at ss_hot
   With 1.5 uA steered into the first stage's loads through 1/0.5 um switches (commit c180086), the dco bench
   (``--out build/sim/a3_dco``) read a swing of 0.63560 V and a spike of 1.4840 at ss_hot (code 945), 0.61473 V
   and 1.1159 at tt, and 0.61046 V and 1.9166 at ff_cold. Copies of the ss_hot swing deck with the cells edited
   separate the causes:

   ================================================================  =========  ==========
   Mid comparator in the copy                                        swing (V)  turn_spike
   ================================================================  =========  ==========
   osc_comparator on VBN (main)                                      0.63520    1.4527
   own bias, switch gates at VSS                                     0.63526    1.4520
   own bias, 1/0.5 um switches on Q and QB, no current               0.63539    1.4812
   first stage, 1.5 uA, 1/0.5 um switches (commit c180086)           0.63560    1.4840
   first stage, 1.5 uA, 0.3/0.13 um switches                         0.63543    1.4629
   first stage, 1.5 uA, gates through 100 k and 96 fF                0.63541    1.4621
   second stage, 1/0.5 um switches on Q and QB, no current           0.63531    1.4425
   second stage, 3.2 uA, 1/0.5 um switches                           0.63535    1.4291
   second stage, 3.2 uA, 0.3/0.13 um switches (commit eac8d90)       0.63522    1.4429
   ================================================================  =========  ==========

   The own bias branch changes nothing. The load that the switches put on Q and QB, which drive the ramp's
   switches, delays the turn, and a step in the first stage's drains reaches VMID through the pair. The
   second stage with the smallest switches leaves the swing within 0.02 mV. A largest step of 0.4 ns in
   place of 0.5 ns moved these figures by less than 0.1 mV and 0.002.

The mid comparator's kickback on VMID sets part of the swing
   VMID is also the low window comparator's reference. In the same copies of the ss_hot swing deck, with
   commit c180086's mid comparator fed from an ideal copy of VMID, the swing read 0.63004 V (spike 1.4981).
   With the switch gates at VSS and a 52 k rppd and 1.35 pF at the comparator's reference input, it read
   0.63090 V (spike 1.4669). The residue of
   the mid comparator's kickback at the low turn therefore holds the swing at ss_hot about 4 mV higher. With
   the 52 k and 1.35 pF and the first-stage steering through small switches, tt read 0.61135 V (1.1165) and
   ff_cold 0.60806 V (1.9414), close to the row's 0.6076 V floor, so isolating the reference moves the swing
   down at every corner and raises the turn spike. It was not kept.
