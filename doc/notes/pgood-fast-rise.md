# Power-good on a fast rise

This weakness is still open. In the pgood testbench, the rail rises at 0.6 V/us, as in a dark start at 0.60 V input. PGOOD rose to 0.47 V at tt and 0.31 V at fast_hot while VOUT was still below 0.5 V, for about 200 ns, and OV rose to 0.27 V. At slow_cold both stayed below 0.06 V. The input stages run on a few nA, so their outputs (pgx, ovx) cannot be held low against the rail moving under them, and the high-threshold buffer behind them flips.

The same slow input stage delays OV. On that rise OV went high 390 to 450 ns after the rail crossed the static OV trip, at about 1.18 to 1.20 V, against a target of about 100 ns. Because the rise stops at 1.2 V, the true delay may be longer. Possible fixes are a capacitor from each stage output to VSS, sized against the coupling, together with more current in the OV stage only, or a start-up clamp on pgx and ovx while the rail is low. Neither has been run yet.
