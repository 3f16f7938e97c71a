Offset case on the whole readout
================================

The case combines 5 mV of input offset on the transconductor's pair, of each sign, with CHOP's edges at the
placement limit, so that CHOP is low longer than it is high. The pair's offset is a threshold shift of one
pair device (delvto of XMPP), and the duty error a threshold shift of the mid comparator's VSW device, both
applied by the bench before the operating point. Each sign converts at the codes nearest the peak and 2% below
and above it at tt, with the held delay code 1:

``signoff sim benches/tools.toml offset_case --corner tt --out build/sim/offset_case``

The run was made on commit 8398601 with a 3.1 mV shift on the mid comparator, which made CHOP low 0.76% of
the period longer than high instead of the 1% that the limit allows. The bench now applies 4.1 mV, scaled by
that ratio, and was not run again.

.. list-table::
   :header-rows: 1

   * - Offset
     - Peak
     - 2% below
     - 2% above
     - CHOP low longer than high
     - Contrast
   * - none (run 10 of the README)
     - -608
     - -5
     - -12
     - not measured
     - 34.1 dB
   * - +5 mV
     - -606
     - -2
     - -9
     - 0.76%
     - 36.6 dB
   * - -5 mV
     - -596
     - +6
     - -1
     - 0.76%
     - 39.9 dB

The worse contrast is 36.6 dB, at +5 mV. The offset moves the readings by about 5 codes between its two
signs. Without the transconductor's offset null the core bench read -279 and +278 codes for the same case
without signal (CHOP low 1% longer). At the full 1% the spread would grow by about a third. The core bench's own row (offset_duty_contrast)
holds the case at every corner in CI.
