# Time step failures: a NaN that no smaller step clears

The stop of conv at tt, 2:1, 0.60 V and 20 uA at 5.76389 us was reproduced five times out of five from its run folder of commit a382998, each in about 45 CPU s, so the deck is deterministic on this machine. A second reproducer came from the signoff run of commit 0b49868: noload at tt (controller on transistors, Sparse solver, default charge tolerance, no XSPICE device at all) stopped at 3.35685 us, in about 2.5 CPU minutes.

## What the two stops share

In both, the last accepted step is followed by a step across a fast regenerative transition. In conv the last accepted step (0.67 ns, ending 13.9 ns after the falling CLK edge) carries the comparator's set-reset latch through its whole flip, DEC falling from 0.552 to 0.136 V, and the next step continues it. In noload the run sits at its 10 ns maximum step while VOUT is lifted through the rising trip, the power-good buffer input falls by 30 mV a step, and the next step holds the flip of PGOOD and the reset of the whole transistor controller. With `set ngdebug` every following Newton iteration reports node vin_cell as NaN, at every step size down to the minimum, and ngspice then gives the cause as unrecorded (KLU) or names vin_cell (Sparse). An `mdump` after the stop shows NaN in the loaded matrix of every device on a node that went NaN.

## Why no smaller step recovers

The kit's MOS models and rhigh resistors are OSDI devices. As ngspice's source reads (the OSDI load and the transient loop), its OSDI load evaluates every device at the previous Newton iterate (CKTrhsOld) in every iteration, including the first one of a new step, where the built-in SPICE devices use their own predictor from the accepted states. When a step's Newton iteration fails, the loop cuts the step by eight and tries again, but it does not put the accepted solution back into CKTrhsOld. So once one iterate of the large step has run away far enough for a device to return a non-finite value, every smaller step starts from that NaN and fails in turn. A wild but finite iterate would be pulled back by the capacitor terms of a small step, so the stop needs an overflow, which fits its rarity and its sensitivity to any change of the step sequence.

## Attempts

- Iteration limit itl4 of 6 and 8 (default 10) on both reproducers: the trajectory up to the stop is unchanged and both stop at the same time, so the NaN comes within the first iterations of the large step.
- Pause and resume (`stop when time > T`, `resume`): a stop also places a time point at T, so every pause perturbs the step sequence. Pauses at 5.750 and 5.762 us still stopped at 5.76389 us, pauses at 5.7638 us, at 5.1234 us and every 0.05 ns from 5.70 to 5.80 us ran through. This is the same sensitivity as the one-line changes of the earlier notes (top-timestep-at-strobe-end, top-solver-reltol, top-bridge-delay), not a cure, and each pause costs about 90 ms.
- Sparse against KLU, gmin, chgtol, bridge delays and ramps, trapezoidal integration: recorded in the earlier notes; each moves the stops.
- Breakpoints every 1 ns from 9 to 40 ns after each CLK edge, in place of every 3 ns, so that the step after each breakpoint is cut to 0.1 ns and no step in the window grows past a few hundred picoseconds: a 3 us conv window at tt took 45.6 CPU s against 21 to 26 s, close to twice the time, so it was not taken and its effect on the stops was not measured.

Over the sixteen conv points of make cosim-set (tt and fast_hot, 54.2 us each), four runs stopped, each 22 ns after a CLK edge, and the signoff run of commit 0b49868 stopped seven of its 33 whole-circuit runs. A dump of the fast_hot, 2:1, 0.57 V, 15 uA stop at 21.522 us shows the last accepted step (0.70 ns) carrying the end of the strobe through the clock generator at once: d4 rises from 0.24 to 0.55 V, its sharpeners d5 and d6 and the detector output ccb swing by 0.45 to 0.66 V, and CC starts to fall. The attempt after it (about 1.4 ns, to the next breakpoint) fails in every iteration. The slow ramp of the delay line into the fast sharpeners, which the speed study named as a cost, is also the commonest place of the stops.

## What would remove it

A step short enough that no regenerative node swings by more than a fraction of the rail inside one Newton solve would keep the iterates finite, but the 2 ns maximum step cost 45% more CPU time in the speed study and chgtol 1e-13 cost 2.2 times, against a CI budget that is already exceeded. A simulator that restores the accepted solution after a failed step, or predicts OSDI terminal voltages, would remove the persistence. The fix taken is a testbench element that bounds the step on the few nodes where such switching starts, so that no step carries a regenerative chain through its switch at once (top-timestep-guard.md).
