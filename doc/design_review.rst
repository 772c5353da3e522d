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
     - ctrl on transistors at tt: first decision fires four units, then five, six and seven on consecutive fires. handoff and chain (VOUT minimum printed) not measured, the runs time out
   * - R3
     - One decision a period cannot hold 40 mV of ripple at 20 uA on 500 pF
     - fatal
     - Decisions on both CLK edges, two interleaved banks, strobe about 125 ns after each edge
     - clkgen at tt: strobe 133 ns after both edges. ripple rows not measured, the conv runs time out
   * - R4
     - PGOOD and OV trips move with the threshold
     - serious
     - Trips as corner ranges, threshold-referenced trip stages
     - pgood ramp 0 to 1.2 V and back: rising 0.715, 0.692 and 0.711 V, falling 0.577, 0.513 and 0.591 V at tt, slow_cold and fast_hot, hysteresis at least 119 mV. The 1 to 20 uA step at slow_cold is not run
   * - R5
     - With RUN low the pump overpowers regulation at 0.60 V
     - serious
     - STOP = (PGOOD and (RUN or SKIP)) or OV in the controller
     - conv with run_level=0 (RUN held low) not run, the whole-circuit run times out
   * - R6
     - RANGE undefined during the handoff
     - serious
     - RANGE is a strap tied to VOUT or VSS
     - handoff and chain tie RANGE to VOUT from 0 V; not measured, the runs time out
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
     - clkgen 0.83 uW and ctrl 0.92 uW at tt against 0.3 uW each, still over. noload and the efficiency rows not measured
   * - R10
     - CI time of the whole-circuit runs
     - serious
     - Keep the controller small and time one conv run first
     - conv at tt took 4.7 CPU minutes for 1.2 of its 60 us, and failed with steps over 1 ns; the slow_cold run lost its initial condition. The 29 whole-circuit runs cannot run in CI, so they stop at a two-minute limit. The whole signoff run then took 20 minutes on 8 cores and 154 CPU minutes
   * - R11
     - What vdd feeds was unclear
     - minor
     - Every block runs from VOUT or VIN; vdd sets the CLK and RUN levels and feeds block testbenches; the meter counts VIN energy alone
     - Meter tests pass on a divider of known answer. The conv testbench prints clock, RUN and VREF energy beside the meter; not measured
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
