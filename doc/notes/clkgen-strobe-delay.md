# CC strobe delay over corners

The strobe of weald_clkgen is timed by two one-shot timers, one for each CLK edge, and a third timer sets the strobe width. Each timer node is precharged through a PMOS and discharged through an rhigh line of about 3 MOhm, whose own capacitance (about 0.1 fF per um of line) is the timing capacitor. The clkgen testbench at tt gives a strobe delay of 133 ns on both edges, a width of 83 ns and 34 ns of margin before the next edge.

The same testbench fails at both extreme corners. At fast_hot the delay is 84 ns and the width 52 ns. At slow_cold the timers do not reach their sense threshold within the 250 ns half-period, so CC falls late or not at all. The rhigh sheet resistance moves from 1020 to 1700 Ohm per square between the corners and also has a temperature coefficient of about -2300 ppm/K, and the sense inverters add further delay at ss and 0.70 V. Together these give a spread of about 1.8 to 1, against the 1.5 to 1 that the 100 to 150 ns window allows. Moving the timing capacitance into a MIM only recovers part of it, because the MIM corner cancels the rhigh corner by about 10%.

The fix that is expected to hold is a ratiometric strobe. CLK and its complement are each filtered by an identical rhigh line with a time constant well above the half-period, so the two nodes carry antiphase triangles about VDD/2. They cross close to the middle of each half-period whatever the time constant, and a crossing detector then needs no absolute threshold. A first try with 3.4 MOhm lines showed the crossing at 97 ns, and it showed that a tailless NMOS pair draws more than 1 uA when CLK is parked, because one line then sits at VDD. The detector needs a tail current limit, and the lines need about 3 us to settle after CLK starts, so the first strobes after a CLK start are late.
