# Clock gates folded by abc

The first gated version wrote each register clock as ~(CC & enable) in the RTL and left the mapping to Yosys. abc merged CC into the enable logic, which produced o21ai, a21o and a21oi cells with CC on an input and an inverter on CC. These nodes switched on every strobe even when no register changed. Simulated on transistors in the ctrl testbench at tt, that netlist (74 cells, 676 transistors) drew 0.639 uW. The fix places sg13g2_nand2_1 and sg13g2_nor2b_1 instances in the RTL under SYNTHESIS, with CC on the NAND's bottom input. The netlist then has 75 cells and 684 transistors, and each clock is a single gate that CC reaches directly. At tt the rerun gave 0.626 uW, so almost all of the strobe charge is spent in the flops and cone that actually toggle, not in the folded gates.
