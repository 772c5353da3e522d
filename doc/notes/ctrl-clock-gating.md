# Controller clock gating

The candidate of commit 5d756c5 kept eight flops and one latch in place of sixteen flops. The bank outputs are no longer registers. Each bank has one flop holding its own last decision (fired_a, fired_b), which is cleared at the other bank's strobe, and the group lines are that flop ANDed with the shared gear. The gear law reads the last decision as the OR of the two flops. The strap copy for the reload is the ratio register of the bank now deciding, because strobes alternate between the banks and that register took the strap at the previous strobe. The decided flop, the two decision flops and the two ratio registers are each clocked by a NAND of CC with "input differs from output". A register that keeps its value therefore sees no clock. The three gear flops share one clock, whose enable is held in a sg13g2_dlhq_1 while CC is high and reaches the clock through a sg13g2_nor2b_1 after CC falls. Every flop is reset by PGOOD on its own RESET_B pin.

The first synthesis let abc fold CC into the compare logic (o21ai and a21o cells with CC on one input). Those cells switched on every strobe, and an inverter on CC fed one of the clocks. The NAND and NOR gates are now kit cells placed in the RTL under SYNTHESIS, and Icarus gets a plain assign in their place. The synthesis script reads the liberty file as a cell library for this. CC drives the NAND's bottom transistor, so the stack node between the two transistors does not charge while the gate is idle.

The netlist has 75 cells and 684 transistors. The previous netlist had 63 cells and 792 transistors. The ctrl testbench was run on transistors with the decks that signoff generated, and it printed the same units and stop_after as the previous netlist at every corner.

| Corner | Previous p_uw | New p_uw |
|---|---|---|
| tt | 0.995 | 0.626 |
| slow_cold | 0.841 | 0.530 |
| fast_hot | 1.406 | 0.923 |

The 0.25 uW budget is not met. At tt a CC fall that moves the gear took 126 to 238 fC, against 17 fC for a CK edge, 48 fC for a strobe, 56 fC for a DEC edge between strobes, and under 2 fC for 80 ns of idle time. At 0.75 V the supply current peaks near 90 uA for about 3 ns when three gear flops toggle, so each toggled flop and the cone behind it cost far more than the bare clock. A lower figure needs fewer gear bits toggling on each step (a Gray or thermometer gear) and less logic after the gear flops.

The RTL was compared with the previous RTL in the Icarus testbench (CK every 250 ns, CC from 3 to 28 ns after each edge, DEC moving only while CC is high, rare RANGE and PGOOD changes). Two seeds of 400,000 edges gave 1,599,998 comparisons and no mismatch. A planted gear-law error gave 45,860 mismatches in 199,999 comparisons. The synthesised netlist with the kit's cell models gave no mismatch and no unknown output while PGOOD was high. That run used one seed of 100,000 edges with the kit's latch model, which starts unknown, and three seeds of 40,000 edges with a latch model that starts in a random state. The design relies on strobes alternating between the banks, as they do when every CLK edge carries a strobe. A missing strobe would make the gear law read a stale decision and strap.

This controller was taken out of rtl/ again. In a CI run with it (`bash .ci/run` on a fresh clone of commit b163227, stopped once its conv runs were read) the co-simulated conv runs lost regulation: at tt, 3:1, 0.32 V and 20 uA VOUT fell at the load's rate from the opening of the bench's hold at 1 us and reached 0.690 V at 3 us, while the same 3 us deck with the previous RTL compiled in its place held VOUT between 0.740 and 0.756 V. The co-simulated RTL therefore fired no unit, although the Icarus comparison with the previous RTL and the ctrl testbench on transistors agreed. Those checks start with PGOOD low and raise it, whereas the co-simulation starts from an operating point with PGOOD already high. The co-simulated model got no falling PGOOD edge at time zero, so its flops never left their unknown start. benches/ctrl_cosim.spice now gives the model that edge. The sixteen-flop controller went back in place, and rtl/ now holds its successor, described in ctrl-power.md. Its group lines are also combinational, with a delay cell that makes the decision reach them after the gear.
