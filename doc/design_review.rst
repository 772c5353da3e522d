Design review
=============

The plan was reviewed before design work by reading and arithmetic only. Eleven findings
(R1 to R11) were fixed in the architecture before any circuit was drawn, and four further
cases (C1 to C4) came from a second reading of the plan. The first-cut circuit was then
reviewed in turn, and its findings W1, W4, W5 and W7, which block every whole-circuit run,
are repaired here; W2, W3, W6 and W8 to W13 belong to the corner work and are not in this
table yet. The table keeps each failing case, its severity, the fix taken and the run that
covers it. A result is given only where that run was made; every other entry says what is
still to run. Figures are from the schematic with estimated wire loads. Whole-circuit
figures come from `signoff sim signoff/weald.toml BENCH --corner tt` runs of the committed
decks, one ngspice thread each.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - Cold-start ring on long channels runs at 5 to 10 kHz at slow_cold and 0.35 V, and the pump gives about 15 nA into 0.70 V
     - fatal
     - Ring and buffers short (0.35 um, where this kit's devices carry far more current than at 0.13 um), 30 fF MIM on each ring node, buffers sized for about 51 pF a phase
     - ring at slow_cold and 0.35 V before the pump was sized: 289 kHz, 3.61 uS of frequency times stage capacitance against 2.5 uS. pump: 0.303 uA at slow_cold against 0.3 uA, every one of 30 mismatch samples starts
   * - R2
     - Handoff on 200 pF: a one-unit first packet 0.5 to 1.5 periods after PGOOD lets VOUT fall through the falling trip
     - fatal
     - Controller leaves reset with four units and its first decision forced to fire
     - ctrl on transistors at tt: first decision fires four units, then five, six and seven on consecutive fires. chain at tt: VOUT at least 0.719 V from PGOOD on, against a 0.577 V falling trip. handoff gives no value yet (see W7 and the pending list)
   * - R3
     - One decision a period cannot hold 40 mV of ripple at 20 uA on 500 pF
     - fatal
     - Decisions on both CLK edges, two interleaved banks, strobe about 125 ns after each edge
     - Replaced by the edge strobe of W5. conv, CI run: ripple 21.1 and 33.2 mV at tt for 3:1 (0.30 and 0.40 V), 11.6 and 29.1 mV for 2:1 (0.40 and 0.60 V), 22.9, 11.5 and 31.9 mV at fast_hot. Skips and gear are not counted by the testbench yet
   * - R4
     - PGOOD and OV trips move with the threshold
     - serious
     - Trips as corner ranges, threshold-referenced trip stages
     - pgood ramp 0 to 1.2 V and back: rising 0.715, 0.692 and 0.711 V, falling 0.577, 0.513 and 0.591 V at tt, slow_cold and fast_hot, hysteresis at least 119 mV. The 1 to 20 uA step at slow_cold is not run
   * - R5
     - With RUN low the pump overpowers regulation at 0.60 V
     - serious
     - STOP = (PGOOD and (RUN or SKIP)) or OV in the controller
     - conv with run_level=0 (RUN held low) not run yet. The controller now has STOP = (PGOOD and (RUN or DECIDED)) or OV
   * - R6
     - RANGE undefined during the handoff
     - serious
     - RANGE is a strap tied to VOUT or VSS
     - chain ties RANGE to VOUT from 0 V and is met at tt: 0.772 V after RUN. handoff gives no value yet
   * - R7
     - A RANGE change keeps the old gear and fires about 46 pC
     - minor
     - A RANGE change reloads the gear (two units for 3:1, four for 2:1), and each bank takes its ratio only when it is loaded
     - range_toggle testbench written; not run, it is a whole-circuit run
   * - R8
     - Offset budget leaves no room for the 30-sample statistic
     - serious
     - 6 um2 input devices, reference filter matched to the divider against kickback
     - cmp, 30 samples: mean -0.05, sigma 3.01 mV at tt; -0.12 and 2.82 mV at slow_cold; 0.00 and 3.97 mV at fast_hot, which meets the 12 mV row by 0.08 mV. A second seed is not run
   * - R9
     - Clocking and logic power 2.5 times too low
     - serious
     - Gated group lines in the clock generator, bank registers clocked only in their own half-period
     - clkgen 0.21 uW plus 0.44 uW of line charge and ctrl 0.99 uW at tt. Efficiency 62.4% (3:1, 0.32 V) and 71.9% (2:1, 0.42 V) at tt in the CI run. noload gives no value yet
   * - R10
     - CI time of the whole-circuit runs
     - serious
     - Keep the controller small and time one conv run first
     - First cut: conv at tt took 4.7 CPU minutes for 1.2 of its 60 us. After W1 a conv run of 54 us takes 15 to 20 CPU minutes at tt and fast_hot; at slow_cold the operating point fails (W7). The CPU time of the whole signoff run is given in the closing note of this work
   * - R11
     - What vdd feeds was unclear
     - minor
     - Every block runs from VOUT or VIN; vdd sets the CLK and RUN levels and feeds block testbenches; the meter counts VIN energy alone
     - Meter tests pass on a divider of known answer. conv at tt, 3:1, 0.32 V: the clock source gives 0.23 pJ over the 50 us window (under 5 nW) and RUN and VREF under 1 fJ, against 743 pJ delivered
   * - C1
     - Dark start at 0.60 V overshoots the 1.5 V rating because OV acts late
     - serious
     - OV tap of the string compensated with cap_cmim; the OV stage is still slow
     - darkstart at fast_hot: OV at VOUT 1.196 V, VOUT peak 1.211 V, pump node 1.503 V. Still open, kept as the row darkstart_device_voltage and listed
   * - C2
     - A reference that comes after the first CLK edge makes every decision a skip and PGOOD cycles
     - serious
     - Ports require VREF settled before the first CLK edge, with the comparator's 30 us reference settling
     - handoff with radio_boot=1 (VREF 2 us and CLK 5 us after PGOOD) written; not run, it is a whole-circuit run. Still open and listed
   * - C3
     - The drawn slice has no bench or limit after extraction
     - serious
     - The slice testbench measures output resistance and input loss per firing in both ratios; its analog configuration comes with the layout
     - slice on the schematic at tt: 4.79 kOhm and 64% (3:1, 0.32 V), 2.46 kOhm and 76% (2:1, 0.42 V). Not built on an extracted netlist yet, listed
   * - C4
     - A dead ring or a signed model error can pass a one-sided row
     - serious
     - ring_khz and iout_ua come from a counted number of full-swing PHI periods, so a dead ring fails the measure; eff_error_pp is to be the absolute difference
     - pump at every corner and 30 samples: every run finds its periods. The model is not built
   * - W1
     - No whole-circuit row can be measured: about 175 CPU s per simulated microsecond, and every step above 2 ns fails at the strobe timers
     - fatal
     - Controller co-simulated from its RTL (Icarus through d_cosim, each output through a kit buffer on VOUT) in every whole-circuit testbench but noload; KLU and chgtol 1e-12; edge strobe from a delay line with no RC timer; slice cut from 62 to 35 transistors with no delay chain; slice groups scaled by a units parameter, because an instance multiplier left the kit's MIM capacitors at one unit; bridges with 1 ns input delays and 2 ns output ramps, and breakpoints every 3 ns for 45 ns after each CLK edge, which stopped the "timestep too small" failures at the strobe
     - conv at tt, 3:1, 0.32 V, 20 uA, 4 us window: about 17 CPU s per simulated microsecond on a loaded machine (8 runs sharing 8 cores); fast_hot 16.7 s per us on a 6 us window. All eight conv points, chain and handoff at tt finish except as noted in the rows below
   * - W4
     - FB sits at VOUT while PGOOD is low and takes about 5 us to reach two thirds of VOUT, so the first decisions after PGOOD are skips
     - fatal
     - Divider enabled by a PMOS at the top of the string, with the top compensation capacitor below the switch, so FB steps to two thirds of VOUT by charge sharing
     - fbdiv with EN rising at VOUT = 0.715 V: FB within 0.22, 1.60 and 1.65 mV of two thirds of VOUT 100 ns after the edge at tt, slow_cold and fast_hot
   * - W5
     - Strobe timers fire 243 ns after the edge at slow_cold and the bank choice is taken inside the strobe
     - fatal
     - CC from the CLK edge and a delay line of long-channel inverters; the controller takes the decision and the bank on the falling edge of CC, sets the enables of the bank that starts at that edge and clears the other bank's, and the clock generator gates each group line with its phase, so lines rise only after the strobe
     - clkgen: CC falls 25.5, 37.7 and 21.1 ns after the edge at tt, slow_cold and fast_hot, no group line rises before CC falls, 22.9 ns or more between the banks. cmp with the strobe from weald_clkgen: DEC settled 10.5, 9.5 and 12.4 ns before CC falls at 1 mV, decision 22.7 ns after CC rises at slow_cold
   * - W7
     - The slow_cold conv start lost its initial condition through a failed operating point
     - serious
     - VOUT held at its start by a source that a bench switch disconnects after two periods; unknown controller outputs driven low in the operating point
     - conv at tt starts from its operating point with the precharge held. At slow_cold the operating point still fails (singular matrix at a slice's bottom plate or the ring's PHIB node) and a start ramped from 0 V ends in a time-reversal error of the Icarus bridge, so W7 is still open and listed
