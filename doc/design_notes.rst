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
