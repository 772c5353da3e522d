# Handoff at slow_cold: the rail collapses after PGOOD

Found once the handoff run at slow_cold stopped failing with a time step too small (design review W17). Run: `signoff sim signoff/weald.toml handoff --corner slow_cold` on the testbench of commit 6ff3db7 with the time step guard, rerun from its folder with the slice nodes saved. Schematic.

## What happens

The testbench lifts VOUT to 0.68 V and opens its hold at 4.1 us. PGOOD rises at 9.62 us with VOUT at 0.660 V, and the radio's 20 uA is switched on by that edge (the README's port rule: from PGOOD on, with CLK running, the full load may be drawn). The first decision fires four units of bank B, and the gear climbs to all eight units by the third decision, but VOUT falls at 0.1 V/us, which is the whole load on the 200 pF with nothing delivered: 0.611 V at 10.0 us, 0.501 V at 11.0 us, 0.463 V at 12.0 us. Below about 0.5 V the strobe stops (CC held near 0.47 V), PGOOD sits at 0.33 V, between its levels, and RUN never rises. VOUT over the window is 0.389 V (pgood_hold 0.06).

## Cause

The slices reach PGOOD with empty flying capacitors. At rest the rest switches s1 and s3 (top plates to VIN) need gr boosted above VIN, and gr is boosted only by a firing: the DC level that the operating point and a slow cold start leave on it is about VIN (0.38 V against VIN 0.35 V here), so at slow_cold s1 and s3 are off and the plates sit near 0 V (at 0.03, bt 0.02 V at 9.0 us). After the first firing gr rises to 0.84 V, but at slow_cold and a 0.6 V rail that gives the rest switch only 0.49 V of drive, and in one 250 ns rest phase the capacitors reach 0.20 V of the 0.35 V they need. Stacked on VIN that is about VOUT, so the early firings deliver nothing, and the load takes the rail down faster than the capacitors fill. At tt and fast_hot the same start works (handoff 0.766 V at tt in the run above), because the unboosted rest switches conduct there.

The slice testbench, which fires a unit from the start of its run, gives 2.57 uA a unit at slow_cold with VIN 0.35 V and its output held at 0.62 V, and 3.21 uA at 0.66 V (`signoff sim signoff/weald.toml slice --corner slow_cold --at vin=0.35 --at vdd=0.58,0.62,0.66,0.70`), so sixteen units with charged capacitors carry the load; it is the start from empty ones that fails.

## A check of the cause

The same run with the radio's load switched on by RUN, 4.7 us after PGOOD, in place of PGOOD itself (a copy of the testbench, run from the CI run's folder of commit 609905c): the stage fills its capacitors in about 1.3 us, VOUT rises from 0.639 V at 10.5 us to 0.742 V at 11.5 us, and the window's mean is 0.754 V with the full 20 uA from RUN on. So the stage carries the load once its capacitors are charged. The same run shows a second fault: PGOOD fell to 0 V from about 11.2 to 12.3 us while VOUT rose through 0.70 to 0.74 V at about 0.1 V/us, which reset the controller once more (pgood_hold 0.006). That fast rise is a case for the power-good testbench.

## Fix

Not made in this work. The candidates, for the corners issue: release the load only after the main stage has fired enough to fill its capacitors (PGOOD to the port gated by a controller output that rises after the first few decisions, or after the first skip, while the trip alone takes the controller out of reset); or keep the rest switches' boost alive before PGOOD. A first gear of eight units in place of four would fill all capacitors one decision sooner but leaves the empty-capacitor start in place. The handoff row, its PGOOD hold row and this failure stay on the pending list with the figures above.
