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
   * - Controller core, decision pattern of a 20 uA run
     - 0.995 uW
     - 0.841 uW
     - 1.406 uW
     - ctrl
   * - Power-good string and stages at the corner's rail
     - 0.041 uW
     - 0.020 uW
     - 0.094 uW
     - pgood
   * - Fixed draw from VOUT (clock generator, comparator, controller, power-good)
     - 1.49 uW
     - 1.22 uW
     - 2.12 uW
     - sum of the rows above
   * - Whole circuit, conv efficiency (controller co-simulated, so its core is not counted)
     - 64.3%
     - 62.9%
     - 62.2%
     - conv, CI run
   * - Whole circuit with the controller's core drawn from VOUT, estimated as conv times 15/(15 + P)
     - 60.3%
     - 59.6%
     - 56.9%
     - conv and ctrl

Each block row is a `signoff sim signoff/weald.toml BENCH --corner CORNER` run of the testbench named beside it on the present circuit: clkgen, cmp (decide=1, no mismatch), ctrl and pgood at commit f22204d's circuit, and the slice rows from the slice testbench runs of the slice with 25 transistors at 3:1 and 0.32 V with its outputs held at 0.70, 0.75 and 0.80 V at every corner. The conv row is the CI run of commit 1546077. The clock generator's lines are those of the slice row as well, seen from the clock generator's supply. The comparator and controller rows run at 4 MHz of strobes, as at 20 uA. The feedback divider's string, the stopped ring and pump, and the leakage of the resting slices are not measured by their testbenches and are not in the table.

Against the plan, the fixed draw from VOUT exceeds 0.7 uW at tt by more than twice, mostly in the controller, and the slice reaches 66% per firing only at fast_hot. The conv figure leaves the controller's core out, because the co-simulated controller draws nothing, so the IP's efficiency at this point is about the conv figure times 15/(15 + P), with P the controller's draw in uW, which is 4.0, 3.3 and 5.3 points lower at tt, slow_cold and fast_hot. On that estimate the IP misses the 60% of the specification at slow_cold and fast_hot, which is the case that the project rows of W10 are meant to catch, and those rows are not built while the controller is over its bound.
