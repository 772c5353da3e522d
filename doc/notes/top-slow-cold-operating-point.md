# Operating point at slow_cold

Every conv run at slow_cold failed its operating point. Dynamic gmin, true gmin and source stepping all failed, with a singular matrix reported at the bottom plate of capacitor B in the four-unit slice of bank B and at the ring's PHIB node, and the transient then started from a state that no circuit had reached. Raising itl1 to 1000 with 100 gmin steps, 100 source steps, gmin 1e-10 and rshunt 1e12 each failed the same way. At 0 C the off switches and latches leak so little that those nodes have almost no conductance to anything.

A start with no operating point (uic, all nodes at 0 V, the bench sources ramped in 20 ns) ran, but the comparator's reference filter (1.6 MOhm and 3.3 pF behind VREF) started at 0 V and takes tens of microseconds to settle, so the comparator skipped every decision while VOUT fell at the load's 40 mV/us. An initial condition on the filter node was not applied, because the node sits behind the kit capacitor's series resistor.

rshunt 1e10 (10 GOhm from every node to ground) lets the operating point converge at slow_cold in about 7 s of CPU, and rshunt 1e9 does too; 1e11 does not. It leaks at most 80 pA a node, under 0.1% of the power-good string's tap current, and is set in the whole-circuit testbenches only. With it the noload testbench's operating point, with the controller on transistors, converges with KLU as well.
