# Gear coding

A Gray-coded gear, in which a step toggles one flop, was tried with a clock and a hold latch for each gear bit. The binary groups then come through two XOR levels, and the decision has to reach the group lines later than that decode. With a hand-placed netlist and one sg13g2_dlygate4sd3_1 on each decision, the ctrl testbench (schematic) gave 0.380 uW at tt, 0.315 uW at slow_cold and 0.600 uW at fast_hot, but ENA1 rose to 286 mV at slow_cold in the phase from 1000 ns, where it must stay low. A second sg13g2_dlygate4sd3_1 in series removed the bump and raised the draw to 0.403, 0.331 and 0.634 uW. In that version, at the same strobe, CC fell at 1029.35 ns, the toggled gear bit switched at 1032.23 ns and the decode at 1035.08 ns, while the first delay cell switched at 1033.60 ns and the second at 1035.76 ns. An earlier Gray version with the decode left to abc and a sg13g2_dlygate4sd1_1 had given a 418 mV bump on ENA1 at fast_hot, on a copy of the ctrl testbench.

A binary gear with a clock for each bit was worse. abc compared every gear bit with the last decision, so each change of the last decision switched five XOR gates, and a copy of the ctrl testbench with DEC moving inside the strobe gave 0.785 uW at fast_hot, against 0.650 uW for one shared gear clock on the same testbench.

The gear is therefore binary, with one clock for the three flops and a sg13g2_dlygate4sd2_1 on each decision. No decode sits between the gear flops and the group lines. The margin between the last gear flop and the delayed decision is given in ctrl-power.md.
