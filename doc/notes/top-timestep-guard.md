# Time step guard on the nodes where regenerative switching starts

The whole-circuit runs stopped with a time step too small because a step of about a nanosecond across a fast regenerative switch gave a non-finite Newton iterate, from which ngspice restarts every smaller step (top-timestep-nan.md). This note records the fix that was taken and the runs that judge it.

## Why the steps grew so long

The benches run with chgtol 1e-12 (design review W1), against a default of 1e-14. A node of a few femtofarads at 0.75 V holds under 1e-14 C, so its charge never sets the step: the local truncation error is judged on the large capacitors alone, and the step grows by doubling to a nanosecond or more across a quiet stretch. The switch then comes inside one step. In the noload run with the window guard of the first attempt below (controller on transistors, stop at 4.27 us), the last accepted step of 0.92 ns carried the delay line's third stage d3 from 0.06 to 0.31 V, just under the switching point of d4, and the next step of 1.8 ns would have taken d4, the sharpeners, CC and every flop of the controller through their switch at once. The kit's PSP model has no Newton limiting, so a linearisation of several high-gain stages at once can put an iterate tens of volts outside the rails.

## Fix

benches/weald_step_guard.va, compiled by `make` with OpenVAF and loaded by [spice] osdi in signoff/weald.toml, is a testbench element with no current into its node. It reads dV/dt of its node from the simulator's own integration and bounds the next step to dvmax divided by that slope (20 ps at the least); inside an optional window, a band of VOUT, it uses a smaller dvwin and a longest step twin instead. A step whose node moved further than the bound is also refused by ngspice and retaken shorter, as a truncation-error bound would be. benches/top_bench.spice places one on each node where fast switching starts: d4, d5 and ccb of the strobe generator, CC, the comparator's buffer outputs high and low, and DEC (0.2 V a step); d3, the delay line's last slow stage, at 30 mV a step while it is between 0.2 and 0.6 of VOUT, where d4 switches; and the power-good and OV buffer nodes pgxb and ovxb, at 30 mV and at most 0.2 ns a step while they are between 0.2 and 0.7 of VOUT, because the stage they drive resets or stops the controller however slowly they move. The circuit is unchanged.

## Attempts

1. A window guard: the step bounded to 50 ps while any of d4, d5, the comparator's buffer outputs high and low, DEC, pgxb and ovxb sat between 10% and 90% of VOUT. conv at fast_hot, 2:1, 0.60 V, 1 uA, which stopped at 17.77 us, ran to its end (54.2 us), and handoff at tt, which stopped at 39.77 us, ran to its end (0.766 V). noload still stopped, at 4.27 us in place of 3.36 us: the guarded nodes were still at their rails in the last accepted step, which d3 had carried to the switching point. The window guard also added 60% time points on a 3 us conv window.
2. The slope guard above with dvmax 0.1 V on ten nodes (the window guard's nodes and d3, ccb, CC): noload ran through 4.27 us to the end of a 6 us window. On a 3 us window of conv at fast_hot, 2:1, 0.60 V, 1 uA it added 36% transient iterations (8,561 to 11,676); the comparator's buffer outputs alone gave a run with 21,722 iterations, most of them in failed steps, and were dropped.
3. The slope guard with dvmax 0.2 V on eight nodes (d3, d4, d5, ccb, CC, DEC, pgxb, ovxb; commit 6ff3db7): 9,466 transient iterations on the same window (+11%), 2,483 time points against 2,197.

4. The slope guard of attempt 3 with the d3 window (commit dd11516): the 28.27 us stop of the sixteen-point set (fast_hot, 2:1, 0.53 V, 5 uA; a save-all rerun showed d3 carried from 0.19 to 0.29 V and d4 starting to fall in the last accepted step, the same strobe-end pattern) ran through. But handoff then stopped at tt (27.51 us, 10 ns after a CLK edge) and at fast_hot (66.02 us), and noload at 3.357 us again: a save-all rerun showed pgxb falling by 30 mV a 10 ns step towards the threshold of the PGOOD stage, whose edge releases the reset of the transistor controller, with no guarded node moving fast. The chain stop of the signoff run of commit 6ff3db7 (107.53 us) was the comparator's precharge at the end of the strobe, with high falling by 0.4 V in the last accepted step.
5. Attempt 4 with high and low guarded again and a fixed 0.2 ns bound while pgxb or ovxb is between 0.2 and 0.7 of VOUT (commit 4af78a3): 10,281 transient iterations on the 3 us window (+20%). This is the one taken.

## Results

Counted as runs that stopped with a time step too small, on the schematic:

| set | before (commit 0b49868) | first guard (commit 6ff3db7) | final guard (commit 4af78a3 and later) |
|---|---|---|---|
| whole-circuit runs of signoff/weald.toml | 7 of 33 | 1 of 33 (chain, 107.53 us) | 0 of 33, CI run of commit 609905c |
| `make cosim-set`, 16 conv points | 4 of 16 | 1 of 16 (fast_hot, 2:1, 0.53 V, 5 uA, 28.27 us) | 0 of 16 (commit 1f9e79a; VOUT means 0.750 to 0.754 V, unknown-output flag 0 in every run) |
| crossed conv, ss_capwcs and ff_capbcs | 1 of 2 | 0 of 2 | 0 of 2 (commit 1a6fd2b; 0.747 V, 17.8 mV, 65.3% and 0.747 V, 11.4 mV, 60.7%) |

The CI run of commit 1f9e79a repeated the 0 of 33. With the final guard the CI run of commit 609905c took 230 CPU minutes, conv at 4.6 to 7.0 CPU s per simulated microsecond, against 156 minutes with seven runs cut short before.

One conv run of the signoff run (fast_hot, 3:1, 0.30 V, 20 uA) ran to its end but gave no figure, because two of its time points, a femtosecond apart after a failed step at a CLK edge, printed as the same time in the waveform file, and the meter refuses a time that does not rise. conv now writes the file with 16 digits (`set numdgt=15`).
