# Controller power

The controller testbench (benches/ctrl.sp) at tt ran the synthesised netlist on transistors at 0.75 V with the strobe at 4 MHz and a decision pattern that changes the gear every strobe. The first netlist drew 1.04 uW, against 0.3 uW in the budget. Every flop was clocked by the strobe, and Yosys gave each falling-edge flop its own clock inverter.

A merge pass after flop mapping leaves one strobe inverter, and the two banks' registers now take their clock through a latch and an AND gate, so each bank's ten flops see only the strobes of the half-period in which that bank is loaded. The same testbench then gave 0.92 uW. Sixteen flops remain, and six of them switch on every strobe. At about 28 nW per flop and clock at 2 MHz that alone is near 0.6 uW, so the budget needs fewer flops or clock gating of the shared registers as well. This is still open.
