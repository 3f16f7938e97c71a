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
lower both the resistance and the capacitance of the AC coupling. The discharge leaf's supply current
reaches its typical budget of 60 uA at ff_hot_low, a crossing that the budget does not cover. The offset
case keeps 18 dB at ff_hot_low, where the offset null leaves 43 codes at +5 mV.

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
the benches above), but together they account for only part of the fall. The rest came from the
transconductor's input pair, which left saturation at this crossing. The next section gives a mend that
was run on commit cff748f but is not in the design yet, because the trim search must run on it first.

Transconductor pair at ff_hot_low
---------------------------------

At ff and 125 C the pair's VSG is only 0.24 V, so with its gates at 0.24 VDD the tail stood 92 mV above
the outputs, under the pair's VDsat of 148 mV, and each pair transistor had 67 uS of output conductance
against 9.9 uS at ss_hot_bcs. That conductance turned the signal on the integrator's virtual grounds into a
current against the signal, and it moved the offset null (see the design notes). Three commits mend it,
and the design was returned to the earlier transconductor after CI run 12, so they stay in the history.
Commit 37ea0ee places the gates at 0.32 VDD. Commit fac281b makes the gate bias resistors 3% longer,
because with the pair saturated the high-pass corner at ff_hot_low had risen from 3.99 to 4.0004 kHz.
Commit cff748f lifts the offset null amplifier's mirror by 0.1 V so that it follows the raised gates,
because without it the null's residue had lowered core_offset's contrast at tt and ss_hot.

The benches ran at ff_hot_low on commit a2aded4 (before) and on cff748f (after), each as

``signoff sim benches/crossings.toml BENCH --corner ff_hot_low --samples 0 --out build/cross/BENCH_ff_hot_low``

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - a2aded4
     - cff748f
     - Row
   * - core_window, VOD after the window with the peak sine (mV)
     - 45.0
     - 65.9
     -
   * - core_window, pair VSD (mV)
     - 92.4
     - 174.3
     -
   * - core_window, linearity (%)
     - 2.04
     - -0.98
     -
   * - core_gm, Gm (uS)
     - 388
     - 407
     -
   * - core_gm, high-pass corner (kHz)
     - 3.99
     - 3.88
     - met (at most 4)
   * - core_offset, worse contrast with 5 mV and CHOP at its duty limit (dB)
     - 18.1
     - 29.7
     - met (at least 10)
   * - loop, integrator phase margin (deg)
     - 76.8
     - 71.1
     - met (at least 55)
   * - loop, lowest common-mode margin (deg)
     - 66.0
     - 66.6
     - met (at least 45)
   * - noise, input-referred (nV/rtHz)
     - 3.44
     - 3.41
     - met (at most 4)
   * - front_amp, gain
     - 6.72
     - 6.72
     -

The a2aded4 column of every bench but core_window comes from the first table (commit bc84a11, whose core and
front leaves are those of a2aded4). The integrator's phase margin at ff_hot_low falls to 71.1 degrees, in
line with ss_hot_bcs (70.3), where the pair was already saturated. Linearity reads -0.98% against 2.04%
before and -0.13% at ss_hot_bcs. Without signal the window now ends at +0.68 mV of VOD against -1.14 mV
before, which accounts for it. front_bias, front_discharge and front_zc hold no transconductor. On fac281b
they read 10.20 to 10.42 uA, 34.3 and 35.1 nA with 60.0 uA of supply, and 11.2 mV of kick recovering in 6.7
ns with -0.20 mV of hysteresis (front_zc's deck has changed since bc84a11).

At the other crossings the change moves the high-pass corner from 3.97 to 3.86 kHz (ss_hot_bcs), 2.69 to
2.61 kHz (ss_cold_bcs) and 1.37 to 1.33 kHz (ff_cold_wcs). core_offset reads 30.5, 38.2 and 41.6 dB there,
against 30.2, 38.6 and 44.6 dB before. Both come from
``signoff sim benches/crossings.toml BENCH --corner ss_hot_bcs,ss_cold_bcs,ff_cold_wcs --samples 0`` on
cff748f, and core_window and loop were not run again at those three crossings.

The chain bench then ran once at ff_hot_low on cff748f:

``signoff sim benches/crossings.toml chain --corner ff_hot_low --samples 0 --out build/cross/chain_ff_hot_low``

The held trim file records the transconductor of a2aded4, so the chain refuses it. The run used a local
copy of design/spice/chop_trim.spice with the same delay code 1, chop_delay_ns and code_2p89, and with
circuit lines made from the run's own netlist (``fingerprint.record_lines``). That copy is not committed,
and the trim search was not run again. The bench runs its conversions three at a time, and this run
limited them to two in a local copy of benches/conversion.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - b2e5f51
     - cff748f
     - Row
   * - Codes at the peak, 2% below and 2% above
     - -196, +63, +60
     - -292, +73, +69
     -
   * - Peak contrast
     - 9.86 dB
     - 12.04 dB
     - met (at least 10)
   * - Peak code
     - 196
     - 292
     - missed (300 to 1500)
   * - In-phase part and its demodulated input
     - -258 codes, 19.3 uV
     - -366 codes, 19.26 uV
     -
   * - CP square alone at the peak's code
     - +60 codes
     - +71 codes
     -
   * - Quadrature rejection
     - 38.1 dB
     - 39.7 dB
     - met (at least 38), stretch missed
   * - Power
     - 1.21 mW
     - 1.21 mW
     - met
   * - Period drift, motional amplitude against its phasor
     - 0.0025%, 3.6%
     - 0.0018%, 3.4%
     - met

The in-phase gain is now 19.0 codes a microvolt, against 13.4 before and 36.4 at tt (run 10). The front
amplifier's gain, the transconductor's Gm and the discharge current give 0.57 of tt together at this
crossing (6.72 against 8.93, 407 against 530 uS, 34.7 against 34.0 nA), against 0.52 measured, and the rest
was not traced. The CP residue of +71 codes still sets both 2%-off readings and takes as much off the peak.

The four conversions took 640, 492, 486 and 505 s of analysis (ngspice's rusage) and 21.7 minutes of wall
time. The peak_code_typical row is printed at this crossing too, although it applies at tt only. The same
bench on fac281b, before the null amplifier's change, read -290, +74 and +71 (11.86 dB, residue +72).
