# Pump node voltage at high input

With the output held at 1.1 V, fast_hot and 0.60 V input, the ring runs at 49 MHz and the pump sources about 100 uA. The output PMOS then drops about 0.4 V, and the top stage nodes peak at 1.49 V in the pump testbench (vhold = 1.1), against the 1.5 V rating of every terminal pair and the junction to the substrate.

The margin depends on OV stopping the ring near 1.0 V. If the rail overshoots past 1.1 V while the ring runs, the top nodes pass 1.5 V. Narrower output switches would raise the drop further, so the stage widths cannot be traded for headroom here.
