# Controller power

The controller testbench (benches/ctrl.sp) at tt ran the synthesised netlist on transistors at 0.75 V with the strobe at 4 MHz and a decision pattern that changes the gear every strobe. The first netlist drew 1.04 uW, against 0.3 uW in the budget. Every flop was clocked by the strobe, and Yosys gave each falling-edge flop its own clock inverter.

A merge pass after flop mapping leaves one strobe inverter. A version whose two banks' registers took their clock through a latch and an AND gate gave 0.92 uW on the same testbench. It is not in the present RTL, which clocks all sixteen flops with the inverted strobe. The present netlist draws 0.995 uW at tt (1.326 uA at 0.75 V). About 28 nW per flop and clock at 4 MHz of strobes puts the flops alone near 0.45 uW, so the budget needs fewer flops and a gear cone that switches only during the strobe. A latch-based attempt is described in ctrl-latch-state.md and ctrl-latch-reset-race.md. This is still open.
