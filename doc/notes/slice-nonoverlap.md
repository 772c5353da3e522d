# Slice break-before-make and the S5 driver well

The first slice netlist gave 2.4 ns of break-before-make at tt and 3:1, 0.32 V, which would have been well under the 5 ns limit at fast_hot. The delay inverters in the two feedback paths of the non-overlap latch were lengthened from 1.5 to 4 um with 15 fF each, and fast_hot at 3:1, 0.40 V then gave 5.5 ns. The cost is 15 ns from the group line to the transfer at slow_cold, which still leaves the packet landed by 125 ns.

The same tt run showed 0.27 V of forward bias on the drain of the S5 gate driver when a transfer ended. The boosted node gx, which is also the well of that PMOS, fell one inverter after the pull-down of the S5 gate was enabled, and the 0.5 um pull-down could not discharge the 10 um S5 gate first. A 2 um pull-down brought the worst forward bias down to 0.04 V at tt.
