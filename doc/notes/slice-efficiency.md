# Slice efficiency with the line drive counted

The slice testbench now drives each group line through a copy of the clock generator's 1-unit line driver, supplied from the unit's held output, with 60 fF of wire. The line then costs about 47 fC a firing, 4% of the packet at 3:1 and 0.32 V. The 35-transistor slice fell to 64.1% at tt and 62.7% at slow_cold at that point.

Three attempts were made at 66% at every corner, all at 3:1 and 0.32 V.

| Attempt | Change | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | CB bottom plate moved from bb to bt, old drivers | 64.4% | | |
| 2 | 24-transistor drivers, S6 gate boosted below ground, switches halved | | 64.6% | |
| 3 | the same with the S7 gate held in 2:1 and the timers moved (25 transistors) | 65.9% | 64.5% | 66.7% |

A probe copy of the slice with the drivers on their own supply, run at slow_cold, showed where a firing goes in attempt 3. The switch gates, boost nodes and line draw about 90 fC from VOUT, against a packet of about 1.07 pC. VIN supplies about 0.28 pC beyond three times the packet, most of it for the 200 fF bottom plates of the two flying capacitors. The efficiency per firing is close to 0.78 times one less the VOUT share over one plus a third of the VIN share, so each 10 fC taken off the drivers is worth about 0.6 points.

slow_cold stays short because its smaller MIM capacitance lands a smaller packet for the same fixed costs. The bottom plates are the largest of those. The kit's rfcmim model gives about 69 fF of oxide in series with 101 fF of substrate for a 91.2 um plate, about 41 fF in all, where the netlist carries the 2% estimate of 200 fF. The estimate has not been changed.
