# Comparator offset from the divider's enable switch

The nominal offset of 2 to 3 mV that appeared with the edge strobe came from the feedback divider, not from the strobe. The same change moved the divider's enable switch to the top of the string, and the 2.2 pF top capacitor now reaches VOUT through the enable PMOS (about 2.3 kOhm at tt, 1.7 kOhm at fast_hot and 3.2 kOhm at slow_cold). For the first few nanoseconds of a strobe, FB therefore holds its kickback on the 1.0 pF bottom capacitor alone, while the filtered reference still held it on one 3.3 pF capacitor.

Waveforms of the cmp testbench at fast_hot (sample 2, build/signoff/cmpw_d10) showed FB dipping 5.0 mV and the filtered reference 2.0 mV 1 ns after CC rose, while the pair was integrating. Both recovered to the same level within about 5 ns, which is why the mean of each pin over a period gave no hint of the difference.

The reference filter now copies the FB network. It has 1.0 pF at the gate, and 2.2 pF to a node that an NMOS with its gate on VDD holds at VSS, standing in for the divider's enable PMOS. The nominal offset at tt followed the width of that NMOS:

| NMOS width | offset at tt | other corners |
|---|---|---|
| none, 3.3 pF at the gate | 2.30 mV | 3.29 mV at fast_hot |
| 0.6 um | -1.10 mV | -1.11 mV at fast_hot |
| 0.9 um | -0.48 mV | -0.50 mV at slow_cold |
| 1.2 um | 0.32 mV | |

The widths were tried with 5 fF on dfb and dref. With the 10 fF of the final cut and 1.2 um, the nominal offset is -0.01 mV at tt and -0.11 mV at slow_cold.

The copy must follow weald_fbdiv. If the enable switch or the capacitors of the divider change, the width of xmrsw and the two reference capacitors must be set again from this table's method.
