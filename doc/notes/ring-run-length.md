# Ring testbench run length

The first ring testbench ran a fixed 400 us with a 20 ns step and took nearly three minutes at tt. No fixed length suits every corner, because the loaded ring runs at 63 kHz at slow_cold and 0.30 V and at 45 MHz at fast_hot and 0.60 V. At fast_hot a run long enough for slow_cold would hold some 18,000 periods.

The testbench now starts with 25 us and STOP raised at the end of the running window, counts the full-swing PHI rises, and lengthens the run fourfold until 26 of them fit, at most four times. The maximum step is a fixed fraction of the run. The figures are taken from the last pass, so a dead ring still leaves the period measures failed.
