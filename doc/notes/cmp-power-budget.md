# Comparator power against 0.15 uW

The budget is 0.15 uW from VOUT at tt with 4 MHz of strobes. With the copied reference network and 5 fF on dfb and dref, the cmp testbench gave 0.20 uW with DEC held and 0.24 uW with DEC flipping on every strobe. The 10 fF that the fast_hot offset needed raised this to 0.22 and 0.25 uW. The budget is not met.

## Where the charge goes

A copy of the comparator in the testbench with the supply split by device group (tt, DEC held) drew 47 fC a strobe through the dfb and dref precharge devices, 17 fC through the out precharge and latch PMOS, and 2 fC through the output buffers. About 15 fC of the first figure charges dfb and dref. The rest, about 30 fC, is the channel of the input pair. With the gates at 0.5 V and the tail at VSS the 6 um2 devices sit about 0.2 V above threshold, and every precharge lets the tail rise to about 0.45 V and empties the channel. This charge scales with the pair's area, which the offset sets.

## Attempts

| attempt | change | tt, DEC held | tt, DEC flipping | result |
|---|---|---|---|---|
| 1 | tail held near 0.2 V by a 2 um by 0.13 um diode, pair 3 um by 2 um | | | no decision |
| 2 | pair 1 um by 4 um, no capacitors on dfb and dref | 0.151 uW | 0.187 uW | 9.7 mV of hysteresis and DEC a strobe late at fast_hot |
| 3 | pair 1 um by 4 um, 5 fF kept | 0.172 uW | 0.204 uW | over budget, pair sigma 2.8 mV |

In attempt 1 the diode of a short-channel NMOS held the tail at 0.3 V, so the pair had only 0.18 V of gate drive and DEC never moved at tt. An operating-point sweep of longer and wider diodes showed the cause is general. The diode and the pair share the 0.5 V of the input, and at slow_cold an 8 um by 1 um diode leaves the pair about 0.4 uA a side, a quarter of what the switch tail gives, which puts the decision well past the strobe.

In attempt 2 the channel and the dfb and dref capacitors were cut together. The held figure reached the budget, but the flipping figure did not, and at fast_hot the decision began to depend on the previous one, so the search found 9.7 mV of hysteresis and the decision-time run saw DEC follow the steps one strobe late.

In attempt 3 only the pair was cut to the 4 um2 floor. The figures fell by about 0.03 uW, as the channel charge predicts, and the pair alone then gives 2.8 mV of sigma, which leaves no room for the latch at fast_hot.

Taken together, the channel of a 6 um2 pair at 0.5 V of gate voltage costs about 0.09 uW at 4 MHz, and dfb and dref another 0.05 uW, before the latch and the output. Meeting 0.15 uW with the offset target needs a stage whose input devices do not lose their channel on every strobe, which this StrongARM cannot do.
