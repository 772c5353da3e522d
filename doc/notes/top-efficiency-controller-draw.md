# Efficiency with the controller's draw counted

The co-simulated controller drew no supply current, so conv measured the main stage with every block but the controller's core, and the efficiency rows at 3:1, 0.32 V and 20 uA read 63.4 to 64.8% (CI run of commit 609905c). conv now draws the core's measured charge from VOUT (benches/ctrl_draw.spice, written by `make ctrl-draw`), and with the sixteen-flop controller it gave 59.2% at tt, with 1.44 uW of core draw, 0.750 V and 25.2 mV (`signoff sim signoff/weald.toml conv --corner tt --at vin=0.32 --at ratio=3 --at load_ua=20` on commit 2ef6565, schematic).

## Cause

The sixteen-flop controller clocked every flop on every strobe, at 4 MHz. On the ctrl testbench a strobe took 213 fC at tt whatever changed, against 19 fC for the controller below. At the activity of a 20 uA run the core drew about as much as the clock generator, comparator and power-good detector together.

## The bench

The co-simulation wrapper counts, at every strobe, the gear bits and the output and DEC bits that changed. The model draws from VOUT a conductance for leakage and, over 20 ns after each strobe, the charge of a strobe and of each changed bit, as measured per corner on the synthesised netlist under four decision patterns. The ctrl testbench runs the model beside the netlist, and on its own pattern the two draws agree within 0.34% at every corner for the five-flop controller (4.4% for the sixteen-flop one at tt). A first form with 2 ns pulses and 0.5 ns edges stopped conv at 13.28 us with a time step too small, so the charge is spread over 20 ns with 4 ns ramps. That costs about 9% of conv's CPU time.

## Attempts

Figures from `signoff sim signoff/weald.toml conv --corner CORNER --at vin=0.32 --at ratio=3 --at load_ua=20`, schematic, with the core's draw counted.

| Attempt | Core draw (tt, slow_cold, fast_hot) | Efficiency (tt, slow_cold, fast_hot) |
|---|---|---|
| Sixteen-flop controller | 1.44 uW at tt | 59.2% at tt |
| 1. Five flops, each clocked only at a strobe that changes it (doc/notes/ctrl-power.md) | 0.771, 0.788, 0.887 uW | 61.7, 60.6, 59.85% |
| 2. As 1, with the feedback divider's string doubled to 14.4 MOhm | 0.788, 0.885 uW | 60.52, 60.09% (slow_cold, fast_hot) |
| 2, in the CI run of commit dfa265c (taken) | 0.774, 0.788, 0.885 uW | 61.99, 60.52, 60.09%; 70.57, 69.56, 67.57% at 2:1, 0.42 V |

Attempt 1 was run with the draw table of the netlist whose decision delay cells were sg13g2_dlygate4sd1_1. The present netlist uses sg13g2_dlygate4sd2_1, which the ctrl testbench puts 0.003 uW higher. In attempt 1 the ctrl testbench's pattern drew 0.386, 0.321 and 0.587 uW, but conv's activity about twice that, because at 20 uA most strobes fire or clear three or four group enables. At fast_hot 0.13 uW of the draw is leakage. The string of attempt 2 draws 39 and 66 nW at tt and fast_hot in place of 79 and 132 nW, and with 0.9 pF under FB in place of 1.0 pF, FB is within 3.1 mV of two thirds of VOUT 100 ns after EN rises at every corner. The comparator's reference copy follows the divider, and its filter now settles in about 60 us.

Attempt 2 met the row at every corner, so no third attempt was made. The listed misses did not get worse: handoff at slow_cold gave 0.389 V and a PGOOD hold of 0.061 in the CI run of commit dfa265c, as before. noload_input_power went from 2.160 uW to 1.798 uW (met), but in the CI run of commit dfa265c its 28 us run ended before the thirteenth firing and gave no figure: the fifth firing came at 21.78 us, with VOUT first sinking to 0.736 V, against 13.78 us before the divider was doubled. The cause of that slower start was not traced. The testbench now runs to 50 us, and a copy of it run by ngspice gave the thirteenth firing at 30.78 us.
