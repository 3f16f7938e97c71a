Crossings
=========

The locked corners pair slow transistors with a low supply and weak passives (wcs) and fast transistors
with cold, a high supply and strong passives (bcs). The runs below cross them once, outside CI, with the
corners of benches/crossings.toml:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

Slow transistors at -40 C and 1.08 V with wcs passives is the locked corner ss_cold, which CI runs.

Each block's shortest bench was run once at each crossing without mismatch samples, as

``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 --out build/cross/BENCH_CROSSING``

Front and core blocks
---------------------

These ran on commit bc84a11. Every row that applies to these benches was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low
     - ff_cold_wcs
   * - front_bias, bias currents (uA)
     - 9.98 to 10.11
     - 9.97 to 10.21
     - 10.20 to 10.42
     - 10.00 to 10.15
   * - front_amp, gain
     - 9.57
     - 6.45
     - 6.72
     - 11.69
   * - front_amp, input VDS above VDsat (V)
     - 0.368
     - 0.259
     - 0.214
     - 0.376
   * - front_discharge, I_DIS into IOP and ION (nA)
     - 32.3, 33.4
     - 33.0, 34.2
     - 34.3, 35.1
     - 34.9, 34.4
   * - front_discharge, supply current (uA)
     - 44.5
     - 52.4
     - 60.0
     - 51.4
   * - front_zc, hysteresis (mV)
     - 0.10
     - -0.10
     - -0.30
     - -0.30
   * - front_zc, preamplifier kick at a strobe (mV) and recovery within 1 mV (ns)
     - 2.2, 6.7
     - 4.2, 6.6
     - 11.3, 6.7
     - 22.4, 8.9
   * - noise, input-referred (nV/rtHz)
     - 1.93
     - 3.54
     - 3.44
     - 1.86
   * - core_gm, Gm (uS)
     - 634
     - 405
     - 388
     - 648
   * - core_gm, high-pass corner (kHz)
     - 2.69
     - 3.97
     - 3.99
     - 1.37
   * - core_window, linearity (%)
     - -0.16
     - -0.13
     - 2.04
     - -0.72
   * - core_offset, worse contrast with 5 mV and CHOP at its duty limit (dB)
     - 38.6
     - 30.2
     - 18.1
     - 44.6
   * - loop, integrator phase margin (deg)
     - 74.0
     - 70.3
     - 76.8
     - 80.8
   * - loop, lowest common-mode margin (deg)
     - 63.4
     - 62.3
     - 66.0
     - 69.5

The high-pass corner comes within 1% of its 4 kHz limit at ss_hot_bcs and ff_hot_low, where the bcs passives
lower both the resistance and the capacitance of the AC coupling. The discharge leaf's supply current reaches its
typical budget of 60 uA at ff_hot_low, a crossing that the budget does not cover. The offset case keeps
18 dB at ff_hot_low, where the offset null leaves 43 codes at +5 mV.

Oscillator
----------

Start-up and the VSW loop ran on commit fe78340, with the CHOP line of 0.45 ns fixed delay, and every row
that applies was met.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low
     - ff_cold_wcs
   * - startup, first full-swing period after the supply ramp (us)
     - 2.22
     - 1.92
     - 0.92
     - 0.80
   * - vsw_loop, VSW amplifier phase margin (deg)
     - 49.6
     - 49.0
     - 51.0
     - 52.7
   * - chop, CHOP placement without mismatch against the nominal delay held from tt (%)
     - 0.225
     - 0.465
     - 0.373
     - 0.138

The chop bench ran on commit b2e5f51 with the held delay code 1. Its row is judged on the 20 samples at tt
only, so these placements are for information. They show how far CHOP's lag moves from its typical value
at a crossing, 0.465% of the period at ss_hot_bcs.

Whole readout at ff_hot_low
---------------------------

The chain bench ran once at ff_hot_low on commit b2e5f51, with its four conversions:

``signoff sim benches/crossings.toml chain --corner ff_hot_low --samples 0 --out build/cross/chain_ff_hot_low``

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - Row
   * - Codes at the peak, 2% below and 2% above
     - -196, +63, +60
     -
   * - Peak contrast
     - 9.86 dB
     - missed (at least 10)
   * - Peak code
     - 196
     - missed (300 to 1500)
   * - Quadrature rejection (CP alone +60 codes, in-phase part -258 codes for 19.3 uV)
     - 38.1 dB
     - met (at least 38), stretch missed
   * - Power
     - 1.21 mW
     - met
   * - Period drift, motional amplitude against its phasor
     - 0.0025%, 3.6%
     - met

The readout converts at ff_hot_low but misses two rows. The in-phase gain is 13.4 codes a microvolt of
demodulated input, against 36.4 at tt (run 10), and the CP residue of +60 codes sets both 2%-off readings.
The front amplifier's gain and the transconductor's Gm are both low at this crossing (6.7 and 388 uS in
the benches above), but together they account for only part of the fall, and the rest was not traced. It
is not mended, and it stands in signoff/pending (crossing_ff_hot_low).
