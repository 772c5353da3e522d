# Slice groups and the instance multiplier

The banks were built from slice instances with m = 1, 1, 2 and 4. In the first co-simulated conv run at tt (3:1, 0.32 V, 20 uA) every decision fired all eight units of its bank, yet VOUT fell by about 6 mV a microsecond and the efficiency over the last 4 us was 52%, although the slice testbench gave 4.9 kOhm and 67% per firing for sixteen units.

A slice run with the middle unit at m = 4 delivered 1.50 uA where four units give 9.28 uA, at 40% per firing. A transient check of the kit's capacitor showed why: a multiplier on an instance of a subcircuit scales its MOS devices and plain capacitors, but not a cap_cmim inside it, so the m = 4 group had four units of switches and drivers on one unit of flying and boost capacitance. The boosted gates then reached 0.73 to 0.82 V in place of 0.95 to 0.98 V. The first cut's top level had the same fault.

weald_slice now takes a parameter units, which sets m on every device inside it, and the top level passes units = 1, 1, 2 and 4. A units = 4 instance in the slice testbench gives 9.28 uA and 66.9% per firing, four times the current of one unit at the same efficiency.
