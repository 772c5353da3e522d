# Pump gate drive

The pump's input NMOS no longer take their gates from the other branch's node. Each has its own 0.38 pF gate capacitor on the other phase and a 4 um kill NMOS from its own stage node, which pulls the gate to the stage input as soon as that node rises. The output PMOS stay cross-coupled. In the pump testbench at slow_cold and 0.35 V this gave 0.341 uA with 20 um output PMOS, and 0.510 uA with 60 um, against 0.301 uA for the cross-coupled pump.

Two earlier tries failed. The first drove every switch gate from small capacitors on inverters of PHI and PHIB inside the pump, skewed so that each switch turned on late and off early. At slow_cold and tt it gave almost no current, because the PMOS gate clamp was gated from the stage node, which sits only about 90 mV below the stage output when VOUT is held at 0.70 V. The output PMOS then stayed on, and both stage nodes and the stage output settled together near VIN. A cross-coupled pair of PMOS gate nodes fixed that state, but the inverters still turned the switches on too late at slow_cold (0.18 uA against 4.5 uA at tt).

The second drove every gate straight from the other phase, with kill devices on both switch types. It gave 1.03 uA at tt and ended with a time step too small at slow_cold, so it was dropped for the simpler form above.
