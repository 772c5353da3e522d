# Pump input limit for the dark start

The pump with killed input switches and 60 um output PMOS gave 21.1 uA at fast_hot and 0.35 V against 9.3 uA before. In the darkstart testbench at fast_hot the faster rise took VOUT to 1.334 V before OV acted, and the top stage node to 1.555 V, past the 1.5 V rating.

A 10 kOhm rhigh now feeds the first stage. Its time constant with one stage capacitor is about 0.2 us, so it settles within the refill window at slow_cold (1.7 us half period) but throttles the refill at fast_hot, where the half period is near 10 ns. With it, OV acted at 1.180 V and the top stage node peaked at 1.308 V, while the slow_cold current stayed at 0.510 uA. The limit is a function of the corner spread of ring frequency, so a ring change that slows the fast corner will need the resistor revisited.
