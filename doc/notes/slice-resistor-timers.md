# Slice timers in rhigh

The break-before-make gaps of the leaner slice are set by rhigh resistors, because an RC delay spreads far less across corners than a weak transistor.

A resistor in series with the boost capacitor of gx did not work as a timer. Once S5 starts to draw charge from gx, the node recovers with the resistor times the 253 fF boost capacitor, 25 to 38 ns. At tt, 3:1 and 0.32 V gx stalled at 0.78 V and the transfer started 14 to 20 ns after T.

The parasitic capacitance of rhigh is not small. The kit's model puts about 0.09 fF/um² and 0.025 fF/um on each end, so a 200 um resistor carries close to 10 fF at each end. With the g2 pull-up resistor lengthened from 110 to 200 um and the boost resistor from 25 to 50 um, both in the switched path, the drivers drew 9 fC more a firing, and the efficiency at slow_cold, 3:1 and 0.32 V fell from 64.6% to 64.0%.

The boost resistor now sits in the source of the boost-drive pull-up, where one end stays at VOUT, and the g2 resistor is 150 um long.
