# Controller power

The controller keeps five flops, two latches and a set-reset pair of gates, and each is clocked or opened only at a strobe that changes it. The netlist has 56 cells and 510 transistors.

| State | Cells | Changes |
|---|---|---|
| fired_a, fired_b (each bank's last decision, and its group line of 1 unit) | sg13g2_dfrbpq_1 | clocked by CC NAND (input differs from output), so only at a strobe that sets or clears them |
| gear[2:0] (binary, units per decision minus one) | sg13g2_dfrbpq_1 | one clock, raised as CC falls at a strobe that steps or reloads the gear |
| r3a_held, r3b_held | sg13g2_dlhq_1 | open during the other bank's strobe while RANGE differs, and until the first decision |
| decided | two sg13g2_nor2b_1 | set as a decision flop rises, cleared by PGOOD |

The next gear is computed from the last decision alone, because a step goes the way of that decision. DEC therefore reaches only the step condition and the two decision flops. The step is held from the end of the strobe to the next strobe in a latch of two sg13g2_a21oi_1 gates that is transparent only while CC is high (doc/notes/ctrl-gear-hold-latch.md). The strap copies are compared with RANGE through gates in which CK meets a low input, so a CK edge switches no node while both copies match RANGE (doc/notes/ctrl-strap-compare.md). The larger groups of a bank are the gear bits ANDed with that bank's decision after a sg13g2_dlygate4sd2_1, so that a line rises only after the gear has settled. On the ctrl pattern the last gear flop crossed half the supply 0.86 ns before the delayed decision at slow_cold, 0.42 ns before at tt and 0.23 ns before at fast_hot (schematic). With a sg13g2_dlygate4sd1_1 the margin was 0.13 ns at fast_hot, and the sg13g2_dlygate4sd2_1 costs 0.003 uW at fast_hot. The Gray-coded gear that was tried first needed more delay than that and drew more (doc/notes/ctrl-gear-coding.md).

## Results

All figures come from the schematic netlist on transistors. The ctrl pattern is benches/ctrl.sp (`signoff sim signoff/weald.toml ctrl`). The other columns come from copies of that testbench with their own stimulus. The busy pattern is fire, fire, skip, skip repeated, and the all-skips pattern has only the forced first fire. In both, DEC moves 10 ns into the strobe, as the comparator's does. The leakage floor is the mean supply current from 2 to 3 us with CC and CK stopped after 1.1 us.

| Corner | Sixteen flops, ctrl | ctrl | Busy | All skips | Leakage floor |
|---|---|---|---|---|---|
| tt | 0.995 uW | 0.386 uW | 0.561 uW | 0.091 uW | 0.003 uW |
| slow_cold | 0.841 uW | 0.321 uW | 0.468 uW | 0.074 uW | 0.0004 uW |
| fast_hot | 1.406 uW | 0.587 uW | 0.797 uW | 0.240 uW | 0.133 uW |

The ctrl testbench prints the same units and stop_after as with the sixteen-flop netlist at every corner. On the ctrl pattern, busy pattern and all skips, a group line that stays low in its bank's phase rose by at most 11.7 mV (fast_hot), and a line that rises showed a step back of at most 77 mV near its edge. The sixteen-flop netlist shows 70 mV of the same coupling at fast_hot. The budget of 0.25 uW is not met, and fast_hot is above 0.5 uW.

At fast_hot the leakage floor of the sixteen-flop netlist was 0.205 uW and that of the candidate of commit 5d756c5 was 0.177 uW, against 1.47 and 0.97 uW on the ctrl pattern with DEC moving inside the strobe. The draw is therefore mostly dynamic even at fast_hot. In the present netlist a flop clock pulse takes 11 to 24 fC at fast_hot whether or not the flop toggles, and the five flops take 45% of the supply charge of the ctrl pattern from 1 to 3 us at tt and 41% at fast_hot. The gear flops share one clock, so a step pulses all three. A CK edge takes under 8 fC while DEC is low and 16 to 19 fC while it is high at fast_hot, most of it in the decision flops' input gates.

## History

The first netlist drew 1.04 uW at tt on the ctrl testbench, against 0.3 uW in the budget. Every flop was clocked by the strobe, and Yosys gave each falling-edge flop its own clock inverter. A merge pass after flop mapping left one strobe inverter. A version whose two banks' registers took their clock through a latch and an AND gate gave 0.92 uW on the same testbench. The sixteen-flop RTL that followed clocked every flop with the inverted strobe and drew 0.995 uW at tt (1.326 uA at 0.75 V). A latch-based attempt is described in ctrl-latch-state.md and ctrl-latch-reset-race.md, and the clock-gated candidate in ctrl-clock-gating.md.
