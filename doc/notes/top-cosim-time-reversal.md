# Co-simulation time reversal

The handoff testbench at tt was voided at 10.4 us by the line "Error: time reversal (1.0355736e-05->1.035445416e-05) in Icarus Shim VPI!", and a start of conv from 0 V at slow_cold by the same message at 81 ns. The model had already run to the time of a step that the analog solver then gave up, 1.3 ns later than the step it took instead. The Icarus side of the bridge counts time in the smallest precision of the design, 1 ps with the timescale of 1 ns / 1 ps, and reports any step back longer than one of those units.

The controller has no delays of its own, so its precision was raised to 1 ns. The model now reports only steps back of more than a nanosecond, and its outputs move by at most 1 ns. A 54.2 us conv run at tt, 3:1, 0.32 V and 20 uA gave 62.38% against 62.36%, 0.75310 V against 0.75313 V and 23.59 mV against 23.58 mV with the 1 ps precision. The start from 0 V at slow_cold then ran its 3 us without the message.
