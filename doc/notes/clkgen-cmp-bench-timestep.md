# Time step in the comparator testbench

The cmp testbench now takes its strobe from an instance of weald_clkgen driven by a 2 MHz CLK source. Its first run at tt, with a pulse source on CLK and the deck's 5 ns maximum step, gave -37 mV of hysteresis, with both trip points at the ends of the FB ramp. The waveforms showed the StrongARM latch starting to resolve the right way and then reversing on some strobes while FB sat 17 mV below VREF. The same deck run by hand to 9 us with a 0.2 ns maximum step kept DEC correct on every strobe, so the reversals came from the time step and not from the circuit. The earlier strobe source (a 78 ns pulse through 1 kOhm, 125 ns after each edge) also gave -38 mV of hysteresis with the present cells and options.

The CLK source is now a repeating PWL with flat corners every 3 ns for 45 ns after each edge. Each corner is a breakpoint, so the step stays short while the latch resolves. The tt run then gives 2.3 mV of offset and -0.02 mV of hysteresis, and takes 3.2 minutes in place of 2.0. The nominal slow_cold run with the pulse source had stopped with a time step too small at node xdiv.enb, at a falling edge of CC, and with the PWL source it completes.

Whole-circuit decks use the same options and the comparator now decides within about 30 ns of the CLK edge at slow_cold, so their DEC should be checked against a short-step run before it is trusted.
