Turn spike attempts
===================

The own row turn_spike of the dco bench asks that the spike across RREAD at a turn of VSW stay within the CP
square's own amplitude at every corner. Each attempt below names the bench run that measured it.

Attempt 1: current-starved latch outputs
   The latch that steers the ramp switched its outputs in about 0.1 ns, and both sink switches were off for
   that time, so VSW stepped by about 7 mV at each turn. Starving the latch's output stages to edges of about
   1 ns spread the hand-over. The spike fell from +7.4 and -3.3 mV to +2.7 and -1.1 mV at tt (single-bench
   run), which the dco bench reads as 7.3, 5.4, 10.6 and 6.6 times the square at tt, ss_hot, ss_cold and
   ff_cold (run 4). Not met.

Attempt 2: make-before-break steering
   Each switch pair of osc_ramp was driven from its own NOR or NAND pair, so that the new path conducts before
   the old one breaks, with every driver edge slowed to 0.5 to 1 ns and the ramp mirror devices split into
   four fingers. The dco bench read 1.05, 1.38, 1.33 and 1.34 times the square at tt, ss_hot, ss_cold and
   ff_cold (single-bench runs in a copy of the tree, --samples 0). The slowed drivers lengthened the turn at
   ss_hot, where code 1023 fell from 3.017 to 2.961 MHz and the swing grew from 0.635 to 0.639 V, so the
   change was not kept then. What remains comes from the ramp source and sink nodes, which move by 0.12 to 0.2 V
   between their two states. Not met.

Attempt 3: ps and ns held by replica bias, and feeds at each turn
   The aim was to hold the ramp source and sink nodes of osc_ramp at one potential in either state. The PMOS
   dump switch leaves saturation near the high turn, where VSW is about 0.84 V, so ps there is set by VSW and
   the switch's drop (about 0.9 V at tt) and not by its gate. A fixed ps would have to stay above about 0.92 V
   for the dump switch and below about 0.95 V for MPS at 1.08 V (estimates from the sizes), which leaves no
   margin, and the NMOS side meets the same limit at the low turn. The variants below therefore made the VG
   switches follow a replica of the dump path, and every one keeps the make-before-break drivers of attempt 2.
   Unless a dco bench run is named, each figure is the worst spike over the square's half step in the turn
   deck at tt or ss_hot (code 783, 0.05 ns largest step, 0.5 us).

   ==== ==================================================== ========================================
   Run  Change                                               Result
   ==== ==================================================== ========================================
   c1   Miller feed (I/40 into the amplifier's first stage   dco bench: 1.06, 1.38, 1.34 and 1.38 at
        output FEED)                                         tt, ss_hot, ss_cold and ff_cold
   c2   both PMOS switches on at vbp from a replica whose    vbp drifted to 0.45 V, ps to 1.05 V,
        dump switch also takes vbp                           2.34 (tt)
   c3   replica dump gate at VSS, both PMOS switches on at   0.97 high, 0.69 low (tt). dco bench
        vbp, NMOS switches on at vcn from a long diode, both stopped at code 0 (tt)
        levels brought in as the drivers' supply rails
   c4   c3 with the PMOS dump on at VSS, vcn lower, load     1.15 (tt), 0.96 (ss_hot)
        feed (I x 0.15 into VSW)
   c5   c4 with faster drivers into the bias rails           1.27 (tt), 0.75 (ss_hot). dco bench
                                                             stopped at code 0 (tt, ss_hot)
   c6   c5 with unstarved make edges                         2.32 (tt)
   c7   PMOS VG path as a switch in series with a cascode at 2.38 (tt)
        vbp
   c8   c1 with the NMOS break edges three times faster      dco bench: 1.38 (ss_hot), 1.44 (ff_cold)
   c9   c1 with the load feed                                dco bench: 0.56 (ss_hot), 3.09 (ff_cold)
   c10  c9 with half the load feed (I x 0.075)               dco bench: 0.62 (ss_hot), 2.08 (ff_cold)
   ==== ==================================================== ========================================

   In c3 to c6 the gate drivers charged the switch gates from vbp and vcn, so vbp rose by about 0.1 V and vcn
   fell by about 50 mV at each turn, and ps and ns followed. The drivers' pull-up toward vcn has only about
   0.8 V of gate drive, so the NMOS hand-over took up to 5 ns. At code 0 the turns grew so long that the period
   rose from about 0.93 to 1.09 us at tt, and the bench's run ended before a third rising crossing.

   c7 held ps within about 0.03 V at the high turn, but the node between the switch and the cascode falls to
   about vbp plus a threshold while the path is off, and recharges from ps when it makes, which gave a 1.1 mV
   glitch. At the low turn vbp cannot go below about 0.04 V, where its sink leaves saturation, so ps moved by
   0.1 V there.

   The load feed of c9 steers I x 0.15 (the plates, the wire estimate and CLEAD against C_T) into VSW during
   its rise and out of it during its fall, so that the amplifier's output current no longer reverses at a
   turn. At ss_hot it removes the bump before the high turn and the overshoot after it. At ff_cold the high
   turn shows a dip of about 0.8 mV below the falling level within 1 ns of the edge, and the swing falls to
   0.6036 V. Half the feed (c10) still reads 2.08 there, with a swing of 0.6046 V.

   c1 is in the design, because it meets the swing row and the frequency limits at every corner.
   Its remaining spike at ss_hot is a bump of about 0.6 mV just before the high turn. In the turn deck at tt
   the same bump comes where ps falls by about 0.17 V as the PMOS VG switch makes. At ff_cold the spike is a
   set of sharp edges within 1 ns of each turn. Not met.

After three attempts the row stays pending with its best figure, 1.06 to 1.38 times the square (c1, in the
design). The load feed of c9 is the lead for the next attempt, once the dip it leaves at ff_cold's high turn
is understood.
