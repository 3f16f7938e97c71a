Design notes
============

Each note is a failure met while the design was built, with its cause and the fix.

Logic co-simulation stalls on a wide port
   The chain bench hung at its first time step when readout_ctrl's outputs reached ngspice as one 85-bit
   vector. ngspice's Icarus interface stalls on any port wider than 32 bits, while a 32-bit port runs. The
   co-simulation wrapper (benches/readout_cosim.sv) now splits the outputs into ports of 32 bits or less.

Bridge outputs are low in the operating point
   The digital outputs of the co-simulated logic enter the operating point at 0 V, whatever the logic will
   drive once time starts, so the DAC starts at code 0 and settles within the first nanoseconds. The logic
   decodes the DAC code from CODE while it is idle, so the bench's code is on THERM and BIN from the first
   time step, and the oscillator's mirrors settle in a few nanoseconds against a 346 ns period.

Floating plates stop the operating point
   The resonator's plate nodes connect only through capacitors, so the operating point failed with a
   singular matrix. The benches give each plate 10 Gohm to VRET, a time constant of 150 ms against the
   plates' 15 pF.

Replica current twice the aim
   A 2 um replica against a 56 um input device set twice the intended amplifier current, because of the
   narrow-width threshold shift. The input device is now 24 fingers of exactly the replica's 8 um finger.

Input noise 4.42 nV/rtHz at ss_hot
   A gain of 5.8 let the transconductor's noise through. The input device was doubled in width (gm/ID from 16
   to 19) and the rppd load set to 2.6 kohm, which gives 3.62 nV/rtHz at ss_hot.

Amplifier pole at 170 MHz
   The transconductor loads VA with about 0.4 pF, not the 2 pF assumed, so the output pole and the delay that
   CHOP must match moved. A 1.35 pF cap_cmim on VOUT holds the pole near 50 MHz.

Zero-cross latch decided wrong at 0.1 mV
   NAND set/reset gates loaded the StrongARM outputs differently, depending on the state held. Equal inverters
   now load both outputs and drive a NOR hold latch.

Discharge current 15% high on one side at ff_cold
   The source-side copy sat at VDD - VSG while its reference diode sat at VGS. A cascode biased 0.27 V above the
   mirror node brings both sides within 2% at every corner.

Bias output low at 0.3 V
   The mirror outputs sagged to 9.74 uA at ss_hot with the pin at 0.3 V. Wider mirror and cascode devices give
   9.97 uA.

Integrator loop bench latched
   An integrator has no DC feedback, so the loop bench's operating point went to the rails. The bench adds
   1 Mohm from each output to its input (a corner near 30 kHz, far below the crossover) and checks the balance.

Transconductance read 2.6 uS at ss_cold
   The operating point failed and fell back to a transient one, which left the AC-coupled gates off their
   bias (a 55 us time constant). The bench checks the gate bias before it reads the transconductance.

Dump node loop
   A 300 kohm resistor that held the floating dump node made a positive common-mode loop, seen as 180 degrees at
   low frequency in the loop bench. A switch gated by EN now parks the node on the reference.

Transconductor noise above its share
   An 80/1 um pair at 30 uA gave 13.2 nV/rtHz at its own input. A 160/0.5 um pair in weak inversion at 25 uA per
   side gives 10.9 nV/rtHz at the same transconductance.

Commutator switches nearly off at ss_cold
   2 um switches at a 0.35 V common mode reach 4.2 kohm and turn off above 0.4 V. The switches are 8 um wide and
   the common mode of the core is 0.373 VDD, set by rppd dividers.

Integrator output clipped at ff_cold
   Output and input common modes were first equal at 0.3 V, which clipped 26% at 0.54 V of VOD and lay below the
   zero-cross preamplifier's range. Both references now use 0.373 VDD.
