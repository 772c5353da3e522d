# Time step failures at the end of the strobe

Whole-circuit runs still stop now and then with "timestep too small, cause unrecorded" and a step of 1.25e-20 s, which is the minimum step of these decks cut once more by eight. Most stops fall 21 to 28 ns after a CLK edge, around the fall of CC, where the controller takes the decision, and a few 11 to 13 ns after it, while the comparator resolves. Three fast_hot runs at 2:1 and 0.60 V (conv at 1 and 20 uA with RUN held low, and handoff) stopped at 16.5, 26.8 and 29.5 us this way, handoff at tt stopped at 52.0 us, and in the CI run two of the 24 conv runs stopped (tt, 2:1, 0.42 V at 3.02 us and fast_hot, 3:1, 0.30 V at 17.78 us).

The following were tried on a 10.8 us conv run at tt (3:1, 0.32 V, 20 uA, reltol 5e-4) that stopped at 10.76 us every time, and each only moved the stop to another edge: input bridges with 0.7 and 2 ns delays, a co-simulation output delay of 1.3 and 2 ns, input bridges with a band from 0.30 to 0.45 V, and an iteration limit of 40 per step. At reltol 1e-4 the same conv point runs its 54 us through. A full dump at the stop showed the clock generator's delay line and the comparator's latch nodes moving, and no node forced by a source, so the cause is not found.

The testbenches keep reltol 1e-4 and the breakpoints every 3 ns for 45 ns after each edge. A run that stops this way gives no figure, and its row stays on the pending list with the time of the stop.

The two runs that stopped in the CI run of commit 3f05bb9 were rerun from their run folders with one solver change each. tt, 2:1, 0.42 V, 20 uA stopped at 3.02 us again with the deck unchanged, and ran its 54.2 us through with the Sparse solver (693 CPU s), with gmin 1e-10 (671 s) and with trapezoidal integration (549 s). fast_hot, 3:1, 0.30 V, 20 uA ran through with the Sparse solver (768 s) and with gmin 1e-10 (743 s), and stopped at 25.27 us with trapezoidal integration. On a 3.1 us window of the first run, chgtol 1e-13 and 1e-14 also ran through, at 2.2 and 3.2 times the CPU time, and itl4 100 stopped at the same 3.02 us.

A dump of every node at the first stop showed the step growing to 1.56 ns over the switching of the clock generator's sharpeners (d4 to CC), one more step of 0.16 ns accepted, and the next failing at every size down to the minimum. Since the stops also come without the co-simulation (the noload testbench on KLU stopped at the input node) and the Sparse solver runs both cases through, KLU's reuse of its pivot order from step to step is the likeliest cause. The whole-circuit testbenches now set gmin to 1e-10, which keeps KLU, leaks under 0.1 nA a junction and was the faster of the two repairs. Two runs are a small sample, so the next CI run is the real test.

gmin 1e-10 and the Sparse solver gave the same figures to four digits (efficiency 62.568 and 73.250%, VOUT within 0.01 mV), so the conductance does not move the result. Trapezoidal integration with gmin 1e-10 ran both conv cases through in 585 and 519 CPU s, a fifth less than gear, with VOUT within 0.1 mV and efficiency 0.3 and 0.05 points higher. It then stopped two of three handoff runs (tt at 34.27 us, slow_cold at 9.30 us) and conv at fast_hot, 2:1, 0.60 V, 20 uA with RUN held low (26.77 us), so the testbenches keep gear. With gear and gmin 1e-10 all eight conv points at fast_hot ran through.

The pgood testbench at fast_hot gave a cleaner case of the same stop, in 4 s a run: with KLU it stopped at 682.65 us, where OV falls, with "trouble with node vout", at the same time with chgtol 1e-12 or 1e-14, gmin 1e-10 or itl4 50, and ran through with the Sparse solver, with trapezoidal integration, with reltol 1e-3, with a 10 ns maximum step and with rshunt. There the step stays at its 100 ns maximum while OV switches, because no charge tolerance holds the step on femtofarad nodes, and the step after it fails at every size. KLU reuses its pivot order, so a factorisation that goes wrong as the OV stage switches is not reordered, and the pgood testbench now uses the Sparse solver. The whole-circuit stops differ: they name no node, and the Sparse solver stopped the handoff runs at fast_hot (12.02 us) and tt (41.5 us) too, so their cause lies elsewhere, most likely in the event-driven bridges of the co-simulation.

In the CI run of commit 1546077, with gmin 1e-10, 21 of the 24 conv runs ran through, and the three at 2:1 and 0.60 V with RUN high stopped the same way: tt at 1 uA (9.52 us) and 20 uA (5.76 us) and slow_cold at 1 uA (22.28 us), 14 to 28 ns after a CLK edge. gmin therefore lowers the rate of these stops without removing their cause.
The same CI run lost two more runs to gmin 1e-10: the operating point of conv at slow_cold, 3:1, 0.40 V and 1 uA failed in every method, and noload (Sparse solver) stopped at 3.18 us at the input node, where the same testbench without gmin had run its 24 us through. On this count gmin 1e-10 moved the failures rather than cutting them, and the choice between it and the default is open.
