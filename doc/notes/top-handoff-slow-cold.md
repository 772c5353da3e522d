# Handoff at slow_cold: the rail collapses after PGOOD

Found once the handoff run at slow_cold stopped failing with a time step too small (design review W17). Run: `signoff sim signoff/weald.toml handoff --corner slow_cold` on the testbench of commit 6ff3db7 with the time step guard, rerun from its folder with the slice nodes saved. Schematic.

## What happens

The testbench lifts VOUT to 0.68 V and opens its hold at 4.1 us. PGOOD rises at 9.62 us with VOUT at 0.660 V, and the radio's 20 uA is switched on by that edge (the README's port rule: from PGOOD on, with CLK running, the full load may be drawn). The first decision fires four units of bank B, and the gear climbs to all eight units by the third decision, but VOUT falls at 0.1 V/us, which is the whole load on the 200 pF with nothing delivered: 0.611 V at 10.0 us, 0.501 V at 11.0 us, 0.463 V at 12.0 us. Below about 0.5 V the strobe stops (CC held near 0.47 V), PGOOD sits at 0.33 V, between its levels, and RUN never rises. VOUT over the window is 0.389 V (pgood_hold 0.06).

## Cause

The slices reach PGOOD with empty flying capacitors. At rest the rest switches s1 and s3 (top plates to VIN) need gr boosted above VIN, and gr is boosted only by a firing: the DC level that the operating point and a slow cold start leave on it is about VIN (0.38 V against VIN 0.35 V here), so at slow_cold s1 and s3 are off and the plates sit near 0 V (at 0.03, bt 0.02 V at 9.0 us). After the first firing gr rises to 0.84 V, but at slow_cold and a 0.6 V rail that gives the rest switch only 0.49 V of drive, and in one 250 ns rest phase the capacitors reach 0.20 V of the 0.35 V they need. Stacked on VIN that is about VOUT, so the early firings deliver nothing, and the load takes the rail down faster than the capacitors fill. At tt and fast_hot the same start works (handoff 0.766 V at tt in the run above), because the unboosted rest switches conduct there.

The slice testbench, which fires a unit from the start of its run, gives 2.57 uA a unit at slow_cold with VIN 0.35 V and its output held at 0.62 V, and 3.21 uA at 0.66 V (`signoff sim signoff/weald.toml slice --corner slow_cold --at vin=0.35 --at vdd=0.58,0.62,0.66,0.70`), so sixteen units with charged capacitors carry the load; it is the start from empty ones that fails.

## A check of the cause

The same run with the radio's load switched on by RUN, 4.7 us after PGOOD, in place of PGOOD itself (a copy of the testbench, run from the CI run's folder of commit 609905c): the stage fills its capacitors in about 1.3 us, VOUT rises from 0.639 V at 10.5 us to 0.742 V at 11.5 us, and the window's mean is 0.754 V with the full 20 uA from RUN on. So the stage carries the load once its capacitors are charged. The same run shows a second fault: PGOOD fell to 0 V from about 11.2 to 12.3 us while VOUT rose through 0.70 to 0.74 V at about 0.1 V/us, which reset the controller once more (pgood_hold 0.006). That fast rise is a case for the power-good testbench.

## Attempts

Each was run as a copy of the handoff run folder of the CI run of commit 1f9e79a at slow_cold (`ngspice -b run.sp` in the copy), with the controller's RTL changed in the copy and recompiled for the co-simulation; nothing of them is in the project yet.

1. First gear of eight units after reset (GearReset 7 in place of 3), so that every slice fires, and is boosted, at the first decision: no change, 0.389 V and PGOOD hold 0.064. Filling the capacitors one decision sooner does not beat the load.
2. PGOOD at the port released only after the main stage's first skip, that is once VOUT has reached the regulation level: the trip alone takes the controller out of reset and enables the divider, and an AND of the trip and a new controller output READY (set at the first strobe that decides to skip, cleared by the trip's reset) drives the port, so the radio's load waits until the capacitors are full and the rail is at 0.75 V. The trip rose at 9.6 us, the port at 12.5 us, RUN at 17.3 us, and VOUT averaged 0.755 V over the window with PGOOD at 0.98 of VOUT or more from its rise: met. The window then ends at 72.35 us, past the testbench's 72 us, so the testbench needs a longer run. Built on a branch (the READY output in the RTL, an AND from the kit's cells on VOUT in the core, the co-simulation bridge, the transistor controller, handoff to 80 us), it gave handoff 0.766, 0.755 and 0.753 V and PGOOD hold 0.988, 0.982 and 0.993 at tt, slow_cold and fast_hot, and the ctrl testbench kept its unit pattern at 1.064 uW. But the chain testbench then never raised PGOOD: its radio starts CLK from PGOOD, as a radio powered from the rail would, and READY needs decisions, which need CLK. A port PGOOD that waits for the main stage deadlocks any radio that clocks only once released, so attempt 2 is not a fix and was not merged.

## Fix

Not found yet. The load must stay released by the trip, so the main stage has to carry 20 uA from the trip on: its flying capacitors must be charged before it, with no run clock. The next attempt is to keep the rest switches' boost alive during cold start from the ring's phases (or another source that runs without CLK), so that the capacitors sit at VIN when PGOOD rises. Until then the handoff row and its PGOOD hold row stay on the pending list with the figures above.
