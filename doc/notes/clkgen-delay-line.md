# Strobe delay line from long-channel inverters

The strobe of weald_clkgen is now the exclusive OR of CLK and a copy of it delayed by an inverter chain, so its width is the chain delay. The comparator needs the strobe high for its decision time plus 8 ns, about 30 ns at slow_cold, and low again within 40 ns of the CLK edge.

A chain of minimum inverters (0.3 um and 0.15 um wide, 0.13 um long) was simulated at all three corners. Four stages took 1.04 ns at slow_cold, 0.36 ns at tt and 0.18 ns at fast_hot, so 30 ns would need more than a hundred stages. The slow stages therefore use 0.15 um wide devices with long channels, whose edges are 10 to 15 ns (10 to 90%) at slow_cold. That is about 50 mV/ns, against 1 to 2 mV/ns on the timer nodes of the first cut.

The first long-channel version gave both devices of each stage 3.3 um. At slow_cold the strobe then ended 35.8 ns after a rising CLK edge but 44.2 ns after a falling one, because the long PMOS was two to five times weaker than the NMOS and the two edges pass different numbers of PMOS pull-ups. With 1.65 um PMOS and 6.45 um NMOS, the clkgen testbench gives 35.8 and 37.7 ns at slow_cold.

Two slow stages in place of three were also run. They cut the chain's share of the supply power at tt from 54 to 43 nW, but their edges at slow_cold grew to 15 to 25 ns, so three stages were kept.
