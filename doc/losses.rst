Losses at 3:1, 0.32 V and 20 uA
===============================

The main stage delivers 15 uW (20 uA at 0.75 V) at this point. Each unit firing carries its packet from VIN to VOUT at the efficiency of the slice testbench, which counts the switches, the bottom plates, the gate drive and the group line driven from VOUT through a copy of the clock generator's line driver. The blocks that run from VOUT on every CLK edge draw a fixed power on top of that, whatever the load. The table gives each loss from its block testbench at the three locked corners, beside the whole-circuit figure of conv. Every figure is from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Loss
     - tt
     - slow_cold
     - fast_hot
     - Testbench
   * - Slice, efficiency per unit firing (group line included)
     - 65.9%
     - 64.5%
     - 66.7%
     - slice, outputs held at 0.70, 0.75 and 0.80 V
   * - Group lines, 2 MHz at the line activity of a 20 uA run
     - 0.443 uW
     - 0.387 uW
     - 0.498 uW
     - clkgen
   * - Clock generator without its lines
     - 0.206 uW
     - 0.170 uW
     - 0.262 uW
     - clkgen
   * - Comparator, DEC flipping on every strobe
     - 0.250 uW
     - 0.189 uW
     - 0.353 uW
     - cmp with decide=1, nominal
   * - Controller core at the activity of this run (co-simulated draw, measured on the synthesised netlist)
     - 0.774 uW
     - 0.788 uW
     - 0.885 uW
     - conv, CI run
   * - Power-good string and stages at the corner's rail
     - 0.041 uW
     - 0.020 uW
     - 0.094 uW
     - pgood
   * - Fixed draw from VOUT (clock generator, comparator, controller, power-good)
     - 1.27 uW
     - 1.17 uW
     - 1.59 uW
     - sum of the rows above
   * - Whole circuit, conv efficiency with the controller's draw from VOUT
     - 61.99%
     - 60.52%
     - 60.09%
     - conv, CI run

The clock generator, comparator and power-good rows are `signoff sim signoff/weald.toml BENCH --corner CORNER` runs of the testbench named beside them on commit f22204d's circuit (cmp with decide=1 and no mismatch), and the slice rows come from the slice testbench with 25 transistors at 3:1 and 0.32 V with its outputs held at 0.70, 0.75 and 0.80 V at every corner. The clock generator's lines are those of the slice row, seen from the clock generator's supply, and the comparator runs at 4 MHz of strobes, as at 20 uA. The controller and conv rows are from the CI run of commit dfa265c: conv draws from VOUT the charge that the synthesised controller takes on transistors for each strobe and each changed bit at that corner (benches/ctrl_draw.spice), so its efficiency counts every block that runs from VOUT. On the ctrl testbench's own decision pattern the controller draws 0.388, 0.324 and 0.589 uW; at 20 uA most strobes fire or clear three or four group enables, so conv's activity costs about twice that. The feedback divider's string (about 40 nW at tt from its 14.4 MOhm), the stopped ring and pump, and the leakage of the resting slices are not measured by their testbenches and are not in the table, but conv counts them.

Against the plan, the fixed draw from VOUT exceeds 0.7 uW at every corner, with the controller still its largest part, and the slice reaches 66% per firing only at fast_hot. The efficiency of the specification, at least 60%, is met at every corner, by 0.09 points at the closest (fast_hot).
