# Solver options of the whole-circuit testbenches

KLU and a charge tolerance of 1e-12 cut the time of the co-simulated whole-circuit runs, but they broke the testbenches that simulate the synthesised controller as standard-cell transistors. With KLU, the ctrl testbench at tt failed dynamic gmin, true gmin and source stepping, fell back to a transient operating point, and had not finished 20 ns of transient after two minutes. With the Sparse solver and chgtol 1e-12 it stopped at 1.03 us with "timestep too small" at node ck. The ctrl and noload testbenches therefore set `.options sparse chgtol=1e-14` after the configuration's options. The Sparse solver and the default charge tolerance run the ctrl testbench through in about three minutes.

XSPICE reduces the transient tolerance trtol from 7 to 1 whenever a code-model instance is present, which the co-simulated controller brings. On a 3 us window of conv at tt, 3:1, 0.32 V and 20 uA, the option xtrtol=7 cut the run from 64 to 42 s, with the efficiency over the last microsecond within 0.01% and VOUT within 1.1 mV of the trtol 1 run. On a 6 us window with the final slice, xtrtol=7 and xtrtol=4 stopped with "timestep too small" at 3.04 and 0.78 us, and xtrtol=2, which was 12% faster than the default there, stopped three of the eight conv runs at tt. The option was removed. A looser reltol of 1e-3 ran the first window in 25 s but gave 98% efficiency against 52%, so reltol stays at 1e-4.
