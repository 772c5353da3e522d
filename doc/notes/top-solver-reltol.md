# Looser tolerances for the whole-circuit runs

A 6 us window of conv at tt, 3:1, 0.32 V and 20 uA (start at 1 us, controller co-simulated) took 17,745 Newton iterations with reltol 1e-4 and breakpoints every 3 ns for 45 ns after each CLK edge. reltol 5e-4 took 12,647 (29% fewer), reltol 3e-4 with breakpoints every 5 ns 12,634, and reltol 5e-4 with 5 ns breakpoints 11,400, with VOUT before each CLK edge within 0.08 mV of the reference. Without the breakpoints VOUT drifted 13.7 mV from the reference, so they stay. The iteration limit itl4 (6, 30), abstol (1e-10, 1e-9), vntol (1e-5) and bypass changed neither the count nor the CPU time by more than the spread of a loaded machine.

The full 54 us run with reltol 5e-4 and 5 ns breakpoints stopped at 13.77 us with "timestep too small, cause unrecorded", 22.7 ns after a CLK edge, where CC falls. The same run with the controller's time precision at 1 ns stopped at 10.76 us, 11.2 ns after an edge while the comparator resolved, and so did a rerun with itl4 at 40. Input bridges with 2 ns delays, a co-simulation output delay of 2 ns and input bridges with a 0.30 to 0.45 V band each moved the stop to another edge (8.77, 8.51 and 7.77 us), but none removed it. The reference settings run the same 54 us through, so reltol stays at 1e-4 with 3 ns breakpoints, and the run time has to come from the circuit.
