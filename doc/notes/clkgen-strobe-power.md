# Clock generator power with the delay-line strobe

The clkgen testbench gives 0.206 uW from VDD at tt with the group lines' own charge taken out, against a budget of 0.15 uW. The lines themselves take 0.443 uW with the testbench's enable pattern. A run with the PMOS sources of the cell split over five supplies gave the shares below.

| Part | Power at tt |
|---|---|
| CC inverter, 40 fF twice a period | 94 nW |
| Delay line | 54 nW |
| Clock inverters, with the 15 fF CK load | 38 nW |
| Bank gating | 13 nW |
| Line drivers beyond the line charge | 5 nW |

The CC and CK loads alone take about 107 nW. The delay line's share is the gate charge of its long-channel stages and the crowbar current of the stages that follow their slow edges. Smaller clock inverters (0.3 um and 0.15 um in the first, 0.6 um and 0.3 um in the second) saved 2 nW and made CK 1.6 ns later at slow_cold, so they were not kept. Two slow stages in place of three saved 11 nW in the delay line but lengthened its edges at slow_cold to 15 to 25 ns.
