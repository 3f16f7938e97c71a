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
