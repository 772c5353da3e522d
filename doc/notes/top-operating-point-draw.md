# Operating point with the controller's draw

## Fault

With the co-simulated controller's supply draw in place (benches/ctrl_draw.spice), conv at slow_cold, 3:1, 0.30 V, 20 uA gave no figures: ngspice stopped at time zero with "Too many analog/event-driven solution alternations", naming the model's input bridges for RANGE, OV and PGOOD (CI run of commit 9eafb34, and in the CI run of the commit before it, whose verdict was SIGNOFF FAIL). The rows vout_3to1_0v30_20ua and ripple_3to1_20ua then had no value at slow_cold.

## Cause

At this point, and only here among the locked runs, the plain operating point fails (gmin and source stepping too, see top-slow-cold-operating-point.md), so ngspice falls back to its transient operating point: a 10 us transient from rest. With an event-driven part in the circuit, ngspice alternates between the analog solution and the event-driven one until no bridge output changes. After each transient operating point the next analog solve failed again, the transient operating point ran again, and the bridges saw PGOOD low (the failing runs ended with PGOOD at 1 uV and the ring free-running, with VOUT held at 0.75 V), so the alternation never closed. Whether the analog solve after the first transient operating point converges is decided by small differences in the matrix: with the draw element set to zero current it converged at once and PGOOD was high; with the leakage conductance alone (about 0.2 nA at slow_cold) it failed like the full draw. The run is exactly repeatable: a copy of the CI deck failed after the same 29 operating-point attempts.

## Attempts

Each on a copy of the CI deck, 300 ns long, `ngspice -b` in its own folder.

| Change | Result |
|---|---|
| none | fails, 29 attempts |
| draw element at zero current | runs, PGOOD 0.7498 V at the operating point |
| earlier power-on form of the co-simulated PGOOD (high at time zero) | fails |
| draw's strobe term gated off before 14 ns, leakage kept | fails |
| leakage conductance alone | fails |
| .option maxopalter=60 | over 55 attempts, still alternating when stopped |
| .option noopalter (stop after the first analog solution) | runs, but the run starts from the transient operating point with the reference filter unsettled and PGOOD low: VOUT fell to 0.628 V at 4.9 us and the meter read 111.8 mV of ripple, so not taken |
| .nodeset v(pgood)=0.75, alone or with the earlier power-on form | fails |
| transient operating point of 100 us (optran), alone or with the earlier power-on form | still alternating after 13 to 15 attempts, stopped |
| whole draw multiplied by a source that is 0 at the operating point and ramps to 1 from 10 to 14 ns | runs, PGOOD 0.7498 V at the operating point; taken |

## Fix

The generator (scripts/ctrl_draw.py) writes the draw so that it is zero at the operating point and comes in from 10 to 14 ns. The first strobe window opens about 30 ns after time zero in conv and the ctrl testbench measures from 1 us, so no charge of a strobe is lost, and the leakage left out before 14 ns is under 2 fJ. The operating point is then the circuit's own, as before the draw was added. The operating point at this corner still rests on ngspice's transient fallback, which remains listed under corners_closed.
