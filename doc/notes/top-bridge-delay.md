# Co-simulation bridges and the time step

With the controller co-simulated, six of the eight conv runs at tt stopped with "timestep too small, cause unrecorded", at times from 12 ns to 52 us, and the handoff and chain runs at tt stopped the same way at 12.3 and 66 us. Every stop fell 12 to 24 ns after a CLK edge, at the falling edge of CC, where the model's registers take the decision and the enables change. The input bridges and the reset gate of the co-simulation had 1 ps delays and the output bridges 0.5 ns ramps.

With the input delays at 100 ps, the runs that had stopped at 12 ns, 1.52 us and 7.52 us went past those times, but 2:1 at 0.40 V and 20 uA still stopped at 6.27 us and 2:1 at 0.60 V and 1 uA at 17.3 us. A 6.6 us run of the first of these passed with either 1 ns input delays or 2 ns output ramps, and a smaller minimum breakpoint spacing did not help. The bridges now have 1 ns input delays and 2 ns output ramps. Both are far below the 20 to 35 ns of the strobe, and the kit buffer behind each output restores a sharp edge.
