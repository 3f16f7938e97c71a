CHOP placement attempts
=======================

The row chop_placement asks that every CHOP edge of the chop bench's 20 mismatch samples at tt lies within
0.25% of the period of the triangle's mid-point crossing plus the nominal delay. Each attempt below names
the run that measured it.

Attempt 1: reference from the triangle's own peak and trough
   Before this attempt the mid comparator (osc_comparator, the window pair's cell) compared VSW with VMID,
   the ladder's level, and runs 8 and 9 read a worst placement of 0.518% with 7 of 20 samples outside. The
   new leaf mid_reference samples the peak and trough on C1 and C2, averages them on CR and drives VREF
   through a unity-gain buffer, and the new leaf mid_comparator has a pair of four times the window pair's
   area and twice the current in its later stages (commit 2cec818). The delay line is unchanged.

   The held trim file still describes the earlier circuit, so for this run the bench's trim include was
   replaced by dly_code = 0 and a nominal delay of 3.680 ns, the mean CHOP lag of this circuit at code 748
   and tt without mismatch (both edit and run outside the commit):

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
   nominal delay, by up to 1.2 ns each way (sample 8: 2.45 and 4.83 ns). Without mismatch they split by
   0.65 ns at code 748 (3.29 and 3.94 ns), because the buffer follows the comparator's kickback at the
   falling crossing more than at the rising one: VREF stands 0.3 mV above VSW's crossing level at the
   rising crossing and 3.3 mV below it at the falling one (copy of the chop deck that records the
   comparator's nodes). Over the 20 samples half the split has a standard deviation of 0.44 ns, about 1.6 mV
   of reference error at the 3.6 mV/ns slope, against about 0.85 mV that the areas of the comparator's and
   the buffer's pairs give, so the samplers or the mirrors add a share that was not traced. The run took 12 minutes 31 seconds of
   wall time on two cores.

   The own row chop_band_placement runs the oscillator without mismatch at code 100 (1.329 MHz) and code
   748 (2.936 MHz) with the held delay code and the held nominal delay of 3.811 ns:

   ``signoff sim signoff/shuri.toml chop_band --corner tt --samples 0 --out build/sim/chop_band_2``

   It reads 0.055% at code 100 and 0.156% at code 748, so the row reads 0.156% and is met. The two
   transients took 16,454 and 13,937 iterations and 72 and 60 seconds of analysis (``rusage all``).
