VSW swing attempts
==================

The own row vsw_swing of the dco bench asks for 0.62 V within 2% (0.6076 to 0.6324 V) at every corner. Each
attempt below names the bench run that measured it.

Attempt 1: phase lead and unequal divider
   VSW overshot both window levels by the comparators' delay and the amplifier's turn (0.190 to 0.864 V at
   tt). A cap_cmim across RD1 gives VSWD a phase lead that starts each turn early, and RD2 is 4% longer than
   RD1, which lifts the low turn. The dco bench reads 0.618, 0.634, 0.626 and 0.611 V at tt, ss_hot, ss_cold
   and ff_cold (run 4). Not met at ss_hot, by 1.6 mV. The spread over the corners, 24 mV, is about as wide as
   the row's window of 25 mV, so a shift alone cannot meet both ends.
