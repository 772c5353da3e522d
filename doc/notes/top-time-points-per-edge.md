# Time points after each CLK edge

A 2 us window of conv at tt, 3:1, 0.32 V and 20 uA (gear, KLU, chgtol 1e-12, gmin 1e-10, every node saved from 7 us) took 145 accepted time points a half-period, at about 4 Newton iterations each and 4.4 ms an iteration, of which 90% is device evaluation. Each point was charged to the node that moved most in it. The CLK edge, the clock buffers and the start of the strobe take 18 points in the first 5 ns, the comparator's integration and regeneration 20 from 5 to 15 ns, the clock generator's delay line (d2 and d3, the slow ramp into the d4 inverter) 18 from 15 to 25 ns, the fall of CC and the comparator's precharge 15 from 25 to 30 ns, and the group lines, the slices' gate sequence and the comparator's tail 50 from 30 to 50 ns. The quiet 200 ns after that take 22 points at the 10 ns maximum step.

Replacing the slices' rhigh timers or their MIM capacitors by ideal elements, as a test on a copy only, changed the time of a 3 us run by under 5%, so the slices cost time through their transistors and their staggered events, not through the kit's resistor and capacitor models. Reaching 6 CPU s per simulated us needs about half the points of a half-period, which only a clock path without the slow delay ramp and a slice whose gates switch together can give.
