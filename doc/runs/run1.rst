Run 1: whole conversions at tt
==============================

Run 1 is the ``signoff run signoff/shuri.toml`` of 20 December 2026 on commit f65f58b, in which the chain and
rejection benches still converted at tt. The figures below were read from the conversions' ngspice logs in
build/signoff/shuri/spec/chain/tt and build/signoff/shuri/spec/rejection/tt. All are on the schematic, with
the provisional held delay code 8.

.. list-table::
   :header-rows: 1

   * - Conversion
     - Code (frequency)
     - Reading
     - READY at
     - Supply current
   * - rejection, CP square alone (CP 1.0494 pF for 360 uV across RREAD)
     - 783 (2.89002 MHz)
     - +329
     - 10.19 us
     - 0.863 mA (1.035 mW)
   * - chain, 2% below the peak
     - 756 (2.83148 MHz)
     - +306
     - 10.15 us
     - 0.859 mA (1.031 mW)
   * - chain, at the peak
     - 783 (2.89002 MHz)
     - not finished
     -
     -
   * - chain, 2% above the peak
     - 810 (2.94817 MHz)
     - not finished
     -
     -
   * - rejection, CP square with an in-phase square
     - 783 (2.89002 MHz)
     - not finished
     -
     -

The three unfinished conversions were still running when the benches reached their 60-minute limit, and
signoff ended them. Each finished conversion took about 40 minutes of one core, with three or four
conversions side by side on a loaded machine. Both finished benches then failed on the "time reversal"
lines of the Icarus shim, which the benches now count instead of failing on them.

The CP square alone reads 329 codes, and 2% below the peak the reading is 306 codes, so the feedthrough's
residue dominates the reading off the peak. The held delay code has not been trimmed, and the CHOP path's
delay range (about 4.3 to 6.5 ns after the mid crossing) may not reach the signal path's delay.
