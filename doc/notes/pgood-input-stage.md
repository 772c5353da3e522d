# Power-good input stage

The first cut of each trigger is a long inverter with both gates on a low string tap (near 0.37 of VOUT for PGOOD). The tap sits so low that the output is held low by the nmos until the pmos, whose gate-source voltage grows faster with VOUT, overtakes it. The trip then follows the difference of the two thresholds, so it moves little with process. DC sweeps of the stage alone at tt, slow_cold and fast_hot put the rising trip within about 40 mV across the three corners with a 4:1 pmos to nmos width ratio at equal length. A 2:1 ratio spread the trip from 0.58 V (slow_cold) to 0.82 V (fast_hot) for the same tap, so the ratio must be kept at 4:1, and the hysteresis cannot come from switching the pmos width.

The gain of this stage is low, because a change of VOUT moves its two gate drives in opposite directions by only (1 - 2k) of the change, with k the tap ratio. Its output also slews on a few nA. In the pgood testbench at tt with a 100 us ramp from 0 to 1.2 V, PGOOD rose at 0.748 V, against 0.70 V in a DC sweep of the same cell. The testbench now ramps at 2.4 mV/us (500 us to 1.2 V), which gives 0.715 V at tt and is close to static. A cold start at slow_cold rises at about 1.4 mV/us, so it sees the static trip.
