# Reset race in the latch candidate

The synthesised netlist of the latch candidate (doc/notes/ctrl-latch-state.md) was simulated in Icarus with the kit's cell models against the present RTL, using the same random sequence as the RTL comparison. Yosys did not map the PGOOD reset of the two decision latches and the two decided latches onto sg13g2_dlhrq_1. It folded the reset into the gate term and the data instead. For the decided latch the data is PGOOD itself. When PGOOD rises, the data therefore rises while the gate is still open, and the latch can take a 1 at reset release. In the zero-delay netlist simulation the decided latches were set when PGOOD rose. The first decision was then not forced and STOP rose before any strobe. Over three start states this gave 2,497 to 3,068 mismatches in 79,999 comparisons, and the first mismatch came before the first strobe after PGOOD. The same race exists on transistors. noload lifts VOUT through the rising trip, so it would meet the race. The ctrl testbench gave the right units at all three corners, so its PGOOD edge did not set these latches there, but that result gives no margin. For this reason the candidate was not put in rtl/. The four latches that PGOOD clears need a latch cell with its own RESET_B pin, either instantiated or mapped by the flow.

The kit's latch model leaves the unreset latches unknown, because their gate is an XOR of their own output. The run therefore used a latch model that starts each latch in a random state, as the transistor netlist starts from an operating point.
