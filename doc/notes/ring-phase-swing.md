# Ring phase swing at typical

An early version of the ring had no timing load and 0.6 um ring PMOS. In the ring testbench it ran at 324 kHz with full-swing phases at slow_cold and 0.35 V, but at tt it ran at 3.4 MHz and PHI reached only 0.19 V of the 0.35 V input. The ring sped up 10.6 times from slow_cold to tt, while the final buffers, which charge a fixed 51 pF, sped up only about 8 times. The ring's own load is gate capacitance, which does not track a MIM load.

A 30 fF cap_cmim is placed on every ring node and the ring PMOS is widened to 3 um, so the stage delay is set by PMOS current into a fixed MIM load, as in the phase drivers. The ring now runs at 289 kHz at slow_cold and 0.35 V and at 2.43 MHz at tt, with PHI swinging fully at both.
