# Clock generator with edge strobe and bank gating

weald_clkgen buffers CLK into CK, makes the comparator strobe CC at both CLK edges, and gates the group lines of the two banks with the enables from the controller. It holds 62 devices and no resistor or capacitor other than wiring estimates.

CLK drives an inverter (clkb), and a second inverter gives CK. CLK also drives a delay line of three long-channel inverters, a steepening inverter and two minimum-length sharpeners, whose last two nodes are the delayed clock and its complement. Two transmission gates switched by CLK and clkb pass the delayed clock while CLK is high and its complement while CLK is low, so their common node is low from each CLK edge until the delay line has caught up. An inverter turns that node into CC, which is therefore high for the delay of the line after every edge. The comparator evaluates while CC is high and the controller samples DEC on the falling edge of CC.

Each group line is the output of an inverter driven by a NAND of its enable and a clock phase, so TAi is CK and ENAi, and TBi is clkb and ENBi. The NAND pulls down into the opposite clock phase in place of a series NMOS. The controller sets the enables of a bank on the falling edge of the strobe that follows that bank's own CLK edge, and clears them after the next strobe. A line therefore falls at the CLK edge that ends its phase, and the lines of the other bank rise only after CC has fallen, so the strobe is the gap between the banks.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| CLK edge to CC rising (cc_delay_ns) | 1.83 | 3.78 | 1.09 |
| CC width, narrower edge (cc_width_ns) | 23.2 | 32.9 | 20.0 |
| CLK edge to CC falling, later edge (cc_end_ns) | 25.5 | 37.7 | 21.1 |
| Gap between the banks (nonoverlap_ns) | 26.3 | 35.1 | 22.9 |
| TA3 rise, 10 to 90% into 180 fF (t_rise_ns) | 1.95 | 4.57 | 1.14 |
| CLK to CK (ck_delay_ns) | 1.49 | 2.87 | 0.94 |
| Supply power less the line charge (pwr_uw) | 0.206 | 0.170 | 0.262 |
| Line charge (pwr_lines_uw) | 0.443 | 0.387 | 0.498 |
| Idle current, CLK low and high (nA) | 0.51, 0.54 | 0.02, 0.02 | 22, 26 |
| Comparator decision at 1 mV (cmp t_decide_ns) | 11.6 | 22.7 | 7.1 |
| DEC settled before CC falls (cmp dec_margin_ns) | 10.5 | 9.5 | 12.4 |
| Comparator offset, nominal devices (cmp offset_mv) | 2.31 | 1.72 | 3.20 |

The figures come from the clkgen and cmp testbenches. In the clkgen testbench the enables change 2 ns after the later strobe end of the corner, which is found in a short first run, so the gap between the banks is the strobe plus that delay and the drivers' own delays. The cmp testbench drives the comparator from an instance of weald_clkgen with 35 fF of further load on CC. Over 24 mismatch samples of that testbench at tt (seeds 1 to 23 and 25), the offset had a mean of 2.3 mV and a sigma of 2.2 mV, so the mean plus and minus 3 sigma spans -4.1 to 8.8 mV, and dec_margin_ns was never below 9.2 ns.

An enable that rises exactly at the CLK edge that ends its bank's phase must leave its line low. The testbench puts one such edge on ENA0 and one on ENB0. TA0 stays below 1 mV, but TB0 shows a bump of 91 mV at tt, 60 mV at slow_cold and 106 mV at fast_hot. The NMOS of a bank B NAND pulls into CK, which rises one inverter after clkb, and an enable that arrives in between briefly pulls the driver gate down. The controller changes the enables only on the falling edge of CC.

CLK carries about 13 fF at tt, most of it the gate of the first delay stage, and this charge comes from the radio's driver rather than from VDD.
