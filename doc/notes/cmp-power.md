# Comparator power

The cmp testbench gives 0.23 uW from VDD at tt when DEC flips on every strobe, against a budget of 0.2 uW. With DEC held it gives 0.20 uW. At fast_hot the figures are 0.34 and 0.27 uW, and at slow_cold 0.18 and 0.15 uW.

Splitting the supply by device group showed that about two thirds of the current flows through the dfb and dref precharge devices. Most of it recharges the tail and the channels of the input pair, which empty on every precharge as the tail rises to about 0.4 V. That charge scales with the gate area of the pair, which the offset sets, and with its overdrive. A current-limited tail did not help, because the tail still reaches VSS within the 80 ns strobe.

The clocked drain switches described in the note on latch offset would keep the channels formed and remove most of this charge, but they need a way to stop dfb and dref collapsing into the drain nodes before the comparator can use them. This is open.
