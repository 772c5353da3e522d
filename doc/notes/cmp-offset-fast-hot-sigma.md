# Comparator offset spread at fast_hot

With the reference network copied from the divider, the nominal offset was within 0.3 mV at tt and fast_hot, but 29 fast_hot samples of the cmp testbench gave a sigma of 4.0 mV and a mean of -0.73 mV, or -12.7 to 11.3 mV at 3 sigma (build/signoff/cmpw_mc_fast_hot). The input pair accounts for 2.25 mV of that. At fast_hot the pair has the most gate drive and the least gain over the latch, so the latch devices account for most of the rest.

Two changes were compared on the same ten fixed-seed samples, so that each sample kept its own draw and only the sizes moved:

| change | sigma of samples 1 to 8 | hysteresis | decision test |
|---|---|---|---|
| none | 3.67 mV | -0.1 to -0.9 mV | 8 of 8 flip |
| latch NMOS 4 um by 1 um | 2.98 mV | -0.9 to -4.9 mV | 6 of 8 flip |
| 10 fF on dfb and dref | 2.90 mV | -0.1 to 0.7 mV | 8 of 8 flip |

The wider latch NMOS narrowed the spread, but it gave the decision a memory of up to 4.9 mV against the previous decisions, so that the up and down trips crossed, and in two samples DEC followed the 1 mV steps a strobe late. Sixteen samples with both changes confirmed it (-0.9 to -4.5 mV of hysteresis, DEC a strobe late in sample 9). The larger capacitors on dfb and dref let the pair integrate longer before the latch NMOS turns on, which cut the spread as much without the memory, so they were kept and the latch NMOS stays at 2 um by 1 um.

More capacitance would cut the spread further, but at slow_cold the decision already ends within a few nanoseconds of the end of CC.
