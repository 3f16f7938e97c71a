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

Attempt 2: Miller feed at each turn
   The amplifier's first stage supplies C_C's current, C_C times the slope of VSW, and that current changes
   sign with the slope. VG therefore sat about 13 mV apart on the two slopes and moved by that much after every
   turn, and because VSW is VG plus the ramp, the move added to the overshoot of both turns. osc_ramp now
   steers a copy of the ramp current, I/40 (MPF and MNF, about the ratio of C_C to C_T, both cap_cmim), into
   the first stage output of vsw_amp, which becomes the port FEED (the former node o1). The copy flows into
   that node while VSW falls and out of it while VSW rises, switched by the same gate drivers as the ramp. The
   make-before-break drivers of turn spike attempt 2 are part of the same candidate. In the turn deck at tt
   (code 783, 0.05 ns largest step) VG then sits at 0.368 V on both slopes, where it was 0.3625 V rising and
   0.375 to 0.378 V falling before.

   The dco bench (single-bench runs in a copy of the tree, --samples 0) reads:

   ========  =========  =========  =========  =========  ==========
   Corner    swing (V)  f_high     f_low      step_max   turn_spike
   ========  =========  =========  =========  =========  ==========
   tt        0.6148     3.596 MHz  1.077 MHz  2.531 kHz  1.06
   ss_hot    0.6318     3.042 MHz  0.940 MHz  2.184 kHz  1.38
   ss_cold   0.6149     3.056 MHz  0.918 MHz  2.168 kHz  1.34
   ff_cold   0.6110     4.192 MHz  1.249 MHz  2.942 kHz  1.38
   ========  =========  =========  =========  =========  ==========

   The spread over the corners fell from 24 mV to 21 mV, and the row is met at every corner, with 0.6 mV to
   spare at ss_hot and 3.4 mV at ff_cold. The window levels, RD1, RD2 and CLEAD are unchanged. Code 1023 at
   ss_hot rose from 3.017 to 3.042 MHz, and the step at ff_cold grew from 2.926 to 2.942 kHz, within 2.95 kHz.
   The make-before-break drivers alone had given 0.639 V at ss_hot (attempt 2 of the turn spike), so the feed
   takes about 7 mV off that corner. The amplifier's loop keeps 53.4 degrees at ss_hot (vsw_loop bench). Met
   on the schematic at all four corners.

   The amplifier's output current still reverses at each turn, by about 12 uA at tt, for the plates, the wire
   estimate and CLEAD, and VG still moves by about 5 mV for 3 ns after each turn. A second feed of I x 0.15
   into VSW that carries this current (run c9 of turn spike attempt 3) brought ss_hot to 0.6196 V but ff_cold
   to 0.6036 V, and half of it gave 0.6218 and 0.6046 V (run c10), so it is not in the candidate.

Attempt 3: faster make edges in the ramp's gate drivers
   Since the dco bench takes the swing at each corner's code nearest 2.89 MHz, ss_hot reads 0.6352 V at code
   944, 2.8 mV above the row, while ss_cold reads 0.6156 V at code 941 on the same slope (run 11). The two
   corners differ only in temperature. A copy of the dco bench's swing deck (from
   ``signoff sim signoff/shuri.toml dco --corner ss_hot,ss_cold --samples 0`` on commit 8f364fb), with the
   window comparators' and the latch's nodes saved, reproduces run 11's swing at each corner's code (731, 944,
   941 and 566 at tt, ss_hot, ss_cold and ff_cold) and splits each turn into its parts:

   ========  ======================  ========================  ============
   Corner    VSWD crossing to SET    VSWD crossing to the peak  swing (V)
   ========  ======================  ========================  ============
   tt        2.76 ns                 4.46 ns                    0.6146
   ss_hot    4.16 ns                 8.18 ns                    0.6352
   ss_cold   3.23 ns                 5.54 ns                    0.6156
   ff_cold   1.88 ns                 2.94 ns                    0.6103
   ========  ======================  ========================  ============

   About half of the spread comes from the window comparator, whose delay on a slow ramp is set by its gain,
   which falls with the mobility at 125 C. The other half comes after Q, in the ramp's gate drivers, whose
   make edges are slowed by the 1 um long devices MNDAS, MNDBS, MPDCS and MPDDS (about 0.5 ns at tt) to hold
   the turn spike down.

   The attempt shortens those four devices to 0.5 um and leaves the slow break edges as they are. In the same
   decks it reads:

   ========  =========  ==========  ==================
   Corner    swing (V)  turn spike  spike before (run 11)
   ========  =========  ==========  ==================
   tt        0.6120     1.54        1.10
   ss_hot    0.6298     2.02        1.45
   ss_cold   0.6123     1.85        1.39
   ff_cold   0.6100     3.27        1.90
   ========  =========  ==========  ==================

   The swing is met at every corner, with 2.6 mV to spare at ss_hot and 2.4 mV at ff_cold. The turn spike, a
   row that is already missed, grows by 40% to 70%, and at 0.13 um the same four devices brought ss_hot to
   0.6254 V with spikes of 2.09 and 6.37 at ss_hot and ff_cold. The make edge therefore trades the swing at
   ss_hot against the spike at every corner. The spike adds to the CP residue that the trim holds at tt
   only, so the attempt is not kept.

   Two probes in the same decks did not help. Window comparators with twice the current and half the load
   resistors kept their delay (3.92 against 4.16 ns at ss_hot) and read 0.6386 V, because the gain, not the
   bandwidth, sets the delay on a slow ramp. A first-stage pair of four times the width loaded VSWD, the
   divider node behind about 30 kohm that carries the phase lead, and the swing grew to 0.696 V at ss_hot.

   With three attempts recorded, the row stands unmet at 0.6352 V at ss_hot (run 11). A lead that follows the
   transistors' speed, or a window comparator whose gain holds at 125 C without loading VSWD, is what remains.
