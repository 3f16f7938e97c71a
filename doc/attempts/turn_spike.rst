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
   change was not kept. What remains comes from the ramp source and sink nodes, which move by 0.12 to 0.2 V
   between their two states. Not met.

The next attempt holds both nodes at one potential in either state, for example by biasing the switches as
cascodes from a replica of the ramp current.
