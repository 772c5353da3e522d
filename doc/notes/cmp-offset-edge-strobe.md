# Comparator offset with the edge strobe

With the strobe taken from weald_clkgen, the comparator's offset at nominal process moved from about 0 to 2.3, 1.7 and 3.2 mV at tt, slow_cold and fast_hot, while the comparator itself was not changed. At fast_hot the spread over fixed-seed samples stayed near the first cut's, so the mean plus three sigma rose past the 12 mV limit: 28 of the 30 samples gave a mean of 2.82 mV and a sigma of 3.54 mV, or -7.8 to 13.4 mV, and in 7 samples the decision-time step of 1 mV either side of the found trip did not flip DEC, so those runs gave no value. At tt, 19 samples of the signoff run gave -4.0 to 8.9 mV.

The cause is not found yet. The strobe now rises 1 to 4 ns after the CLK edge and lasts 20 to 33 ns, where the first cut's pulse came 125 ns after the edge through 1 kOhm and lasted 78 ns, so the kickback on FB and on the filtered reference, and the time that each has to recover before the next decision, differ from the runs that set the reference filter. The fix belongs with the margin repair of the corners work (design review W8), and the row stands in the pending list until then.
