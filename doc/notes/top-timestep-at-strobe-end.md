# Time step failures at the end of the strobe

Whole-circuit runs still stop now and then with "timestep too small, cause unrecorded" and a step of 1.25e-20 s, which is the minimum step of these decks cut once more by eight. Most stops fall 21 to 28 ns after a CLK edge, around the fall of CC, where the controller takes the decision, and a few 11 to 13 ns after it, while the comparator resolves. Three fast_hot runs at 2:1 and 0.60 V (conv at 1 and 20 uA with RUN held low, and handoff) stopped at 16.5, 26.8 and 29.5 us this way, handoff at tt stopped at 52.0 us, and in the CI run two of the 24 conv runs stopped (tt, 2:1, 0.42 V at 3.02 us and fast_hot, 3:1, 0.30 V at 17.78 us).

The following were tried on a 10.8 us conv run at tt (3:1, 0.32 V, 20 uA, reltol 5e-4) that stopped at 10.76 us every time, and each only moved the stop to another edge: input bridges with 0.7 and 2 ns delays, a co-simulation output delay of 1.3 and 2 ns, input bridges with a band from 0.30 to 0.45 V, and an iteration limit of 40 per step. At reltol 1e-4 the same conv point runs its 54 us through. A full dump at the stop showed the clock generator's delay line and the comparator's latch nodes moving, and no node forced by a source, so the cause is not found.

The testbenches keep reltol 1e-4 and the breakpoints every 3 ns for 45 ns after each edge. A run that stops this way gives no figure, and its row stays on the pending list with the time of the stop.
