# Comparator hysteresis from the output latch

With the reference filter in place, the cmp testbench at tt gave 9.5 mV of hysteresis between the up and down trip points on nominal devices.

The out nodes of the StrongARM latch drove the two NAND gates of the set-reset latch directly. Each NAND input presents a gate load that depends on the state the set-reset latch holds, because the channel of its series NMOS is either fully formed or floating. The out node of the side that last won was loaded differently from the other, so the previous decision was favoured by several mV.

Two equal inverters now buffer outf and outr, and a NOR set-reset latch follows them. Both out nodes see the same load in either state, and the hysteresis at tt fell to below 0.1 mV.
