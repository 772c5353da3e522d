# Controller state in latches

A candidate controller with every register in a latch was written and simulated. It is kept outside rtl/ (see doc/notes/ctrl-latch-reset-race.md). Each bank keeps its own decision for the lines, last decision, gear and decided bit in sg13g2_dlhq_1 latches. A latch is open only while CC is high at its bank's CK level, and only while its value differs from its input. The strobe of one bank therefore reads only the other bank's closed latches, so no latch feeds itself. The group outputs are the bank's latches ANDed with the inverse of CC, so only that mask moves when CC falls. The synthesised netlist has 106 cells and 818 transistors, including 14 latches and no flops. The present netlist has 63 cells and 792 transistors.

An Icarus testbench drove the present RTL and the candidate with the same random sequence on CC, CK, DEC, PGOOD, RANGE, RUN and OV. CK toggled every 250 ns, CC was high from 3 to 28 ns after each edge, and DEC moved only while CC was high. Every output was compared 5 ns after each fall of CC and 1 ns before each CK edge. Two seeds of 400,000 edges each gave 799,999 comparisons with no mismatch and no unknown output while PGOOD was high. Two gear-law errors planted in the candidate gave 4,666 and 184,033 mismatches.

The ctrl testbench printed the same units at every sample as the present netlist. It gave p_uw of 0.722 uW at tt, 0.647 uW at slow_cold and 1.092 uW at fast_hot. The present netlist gives 0.995 uW at tt, and fast_hot was not run on it. The 0.25 uW budget is not met. The storage is not the main cost. At tt the supply charge over the 2 us window was 1926 fC. A DEC edge between strobes (1150 ns) took 110 fC, and the CK edge with its strobe (1000 to 1020 ns) took 216 fC. The gear law reads the resting bank through multiplexers that CK selects, so the whole gear cone and the latch comparators switch at every CK edge and every DEC change. A lower figure needs a gear cone that CK and DEC reach only during the strobe, or fewer comparators.

For scale, single cells at tt and 0.75 V, with a 4 MHz strobe of 1 ns edges from an ideal source, drew the following. A sg13g2_dfrbpq_1 drew 27.6 nW with D constant and 63 nW with D toggling on every clock. A sg13g2_lgcp_1 drew 20.5 nW with GATE low, and a sg13g2_dlhq_1 with its gate pulsed drew 20.7 nW.
