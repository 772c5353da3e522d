# Strobe start taken from CLK

The first version of the new strobe took its delay line and edge detector from CK. At slow_cold, CC then rose 6.1 ns after the CLK edge, of which 4.3 ns was the two clock inverters. CK was slow because it carried the delay line's first gate and the bank gating as well as its 15 fF of standard-cell inputs, and every nanosecond of it came out of the 10 ns between the comparator's needs and the 40 ns limit.

The delay line and the detector now take CLK itself, with clkb for the complementary detector gates. The 1 kOhm source charges their gates within tens of ps, and CC rises 3.8 ns after the CLK edge at slow_cold. The cost is a load of about 13 fF on CLK at tt, measured as the charge drawn from the CLK source over one edge, which the radio's driver supplies.
