# Slice transfer boost driven from the group line

A slice with the S5 boost capacitor driven by T itself, to save the local boost driver, was run in the slice testbench at tt, 3:1 and 0.32 V with the line driver supplied from the held output. The line charge rose from 47 fC to 131 fC a firing (t_cin_ff of 114 fF), gx reached only 0.80 V, and the efficiency per firing fell to 61.2%.

The clamp on gx is gated by gr, which only falls after T has crossed the threshold of the g2 pull-down. For that time the line charged the 253 fF boost capacitor straight into VIN, and the slow line edge then delayed the fall of g2 further.

The boost capacitor is now driven by its own inverter from tb, one stage after g2 falls. The same run then gave a line charge of 47 fC and a unit input of 1.3 fF.
