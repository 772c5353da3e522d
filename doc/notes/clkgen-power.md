# Clocking power

The clkgen testbench reports 0.83 uW from VDD at tt and 2 MHz, against a budget of 0.3 uW. The loads alone cost about 0.33 uW, with two groups of each bank firing a period (about 100 fF of T lines switched per bank), the 40 fF CC load switched twice a period and the 15 fF CK load. The budget therefore cannot be met with the stated loads even by an ideal driver.

The remaining 0.5 uW is almost all in the three strobe timers. An rhigh line of 3 MOhm has about 100 fF of its own capacitance, and each timer node swings fully, so the two edge timers and the width timer (which runs twice a period) switch about 400 fF a period.

The ratiometric strobe described in the note on the strobe delay draws V squared over 4R from each filter line, about 20 nW for a 7 MOhm line, because its nodes swing only a few tens of mV about VDD/2. By estimate, not yet simulated, that change would bring the block to about 0.45 uW, still above the budget because of the loads.
