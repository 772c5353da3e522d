# Pump phase overlap

The first pump had 2 um input NMOS and 20 um output PMOS in every stage. In the pump testbench at slow_cold and 0.35 V it sourced 0.07 uA into 0.70 V, against 0.64 uA at tt. Widening the switches made it worse, and at 10 um and 60 um the current reversed. The inter-stage nodes sat at 0.41, 0.49 and 0.59 V, so the first stages gave almost nothing.

The cause is the phase timing of the ring. PHIB is taken one ring node after PHI, so it lags the complement of PHI by about a tenth of a period. For that time after each PHI rise both phases are high, and both input NMOS of every stage are on while their capacitor nodes are high, which returns charge to the stage input. After each PHI fall both phases are low, and both output PMOS are on while their nodes are low, which returns charge from the stage output. A strong switch empties a node within the overlap, so the loss grows with the switch width while the forward transfer at 18 nA/um of PMOS current (slow_cold, 0.35 V) needs wide switches.

The widths were swept at slow_cold and 0.35 V, and 14 um NMOS with 15 um PMOS gave the most current (0.30 uA over 100 periods). A scratch copy of the ring whose PHIB chain is driven from an inverted ring3, so that the phases are complementary within one small inverter delay, raised a pump with 10 um NMOS and 15 um PMOS from 0.28 to 0.33 uA in a short run. The rest of the shortfall is the weak PMOS, which would then be widened. The ring cell itself was not changed.
