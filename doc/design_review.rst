Design review
=============

The plan was reviewed before design work by reading and arithmetic only. Eleven findings
(R1 to R11) were fixed in the architecture before any circuit was drawn, and four further
cases (C1 to C4) came from a second reading of the plan. The first-cut circuit was then
reviewed in turn, and its findings W1 to W13 follow the R and C rows, with W14 to W24 from the review of the corner runs, and D1 records a gap in the documents. The table keeps each
failing case, its severity, the fix taken and the run that covers it. A result is given only
where that run was made; every other entry says what is still to run. Figures are from the
schematic with estimated wire loads. Whole-circuit figures come from the CI run (`bash .ci/run`
on a fresh clone, which runs `signoff run signoff/weald.toml`) or from the named
`signoff sim signoff/weald.toml BENCH --corner CORNER` runs, one ngspice thread each.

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
     - ring at slow_cold and 0.35 V before the pump was sized: 289 kHz, 3.61 uS of frequency times stage capacitance against 2.5 uS. pump after the W8 revision: 0.510 uA at slow_cold against 0.3 uA, every one of 30 mismatch samples starts and sources 0.260 uA or more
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
     - cmp, 30 samples after the W8 revision: mean -0.62, sigma 2.67 mV at tt; -1.17 and 2.65 mV at slow_cold; -0.56 and 3.13 mV at fast_hot. A second seed is not run
   * - R9
     - Clocking and logic power 2.5 times too low
     - serious
     - Gated group lines in the clock generator, bank registers clocked only in their own half-period
     - clkgen 0.21 uW plus 0.44 uW of line charge at tt; the controller 0.774 uW at the activity of a 20 uA run (conv, CI run of commit dfa265c, see W15); noload 1.798 uW at tt (see W3)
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
     - darkstart at fast_hot after the W6 fix: OV at VOUT 1.180 V, VOUT peak 1.188 V, pump node 1.308 V, which meets the row darkstart_device_voltage
   * - C2
     - A reference that comes after the first CLK edge makes every decision a skip and PGOOD cycles
     - serious
     - Ports require VREF settled before the first CLK edge, with the comparator's 60 us reference settling
     - handoff with radio_boot=1 at tt (`signoff sim`; VREF 2 us and CLK and the 20 uA load 5 us after PGOOD): PGOOD at 8.71 us, RUN at 13.56 us, then VOUT collapsed, 0.392 V mean over the window and 0.81 V peak, as the failing case predicts (the waveforms were not examined), so the port rule is what prevents it. No design change makes the IP tolerate a late reference yet; listed
   * - C3
     - The drawn slice has no bench or limit after extraction
     - serious
     - The slice testbench measures output resistance and input loss per firing in both ratios; its analog configuration comes with the layout
     - signoff/weald_slice.toml judges slice_rout_3to1_0v30 on the extracted slice: 4.91 kOhm at tt and 4.36 kOhm at fast_hot; missed at slow_cold, listed. The 2:1 ratio and input loss per firing are not judged on the extracted netlist yet
   * - C4
     - A dead ring or a signed model error can pass a one-sided row
     - serious
     - ring_khz and iout_ua come from a counted number of full-swing PHI periods, so a dead ring fails the measure; eff_error_pp is to be the absolute difference
     - pump at every corner and 30 samples: every run finds its periods. The model is not built
   * - W1
     - No whole-circuit row can be measured: about 175 CPU s per simulated microsecond, and every step above 2 ns fails at the strobe timers
     - fatal
     - Controller co-simulated from its RTL (Icarus through d_cosim, each output through a kit buffer on VOUT) in every whole-circuit testbench but noload; KLU and chgtol 1e-12; edge strobe from a delay line with no RC timer; slice cut to 25 transistors with its break-before-make from two rhigh timers; slice groups scaled by a units parameter; bridges with 1 ns input delays and 2 ns output ramps; breakpoints every 3 ns for 45 ns after each CLK edge; the controller's time precision at 1 ns, which ended the time-reversal errors of the Icarus bridge; rshunt 1e10 for the operating point. A looser reltol (5e-4) cut 29% of the iterations and was dropped, because it stopped runs at the strobe (doc/notes/top-solver-reltol.md)
     - conv at tt, 3:1, 0.32 V, 20 uA, 6 us window: 16,235 Newton iterations against 17,745 with the 35-transistor slice, and 5.6 ms against 6.9 ms an iteration. CPU seconds per simulated microsecond in the CI run (eight runs on eight cores), conv at 20 uA: 14.6 at tt, 14.3 at slow_cold, 14.3 at fast_hot (12.7 to 16.6 over the runs), about 10 at 1 uA. Not met (target 6, limit 10). With gmin 1e-10 the eight conv runs at fast_hot (`signoff sim`, four at a time) took 487 to 746 CPU s for 54.2 us, 9.0 to 13.8 s per us; trapezoidal integration took a fifth less but stopped runs, so gear stays. A half-period takes about 145 time points, 110 of them in the 50 ns after the edge (doc/notes/top-time-points-per-edge.md). gmin 1e-10 ran every conv run that had stopped in the previous CI run through, but in this CI run the three conv runs at 2:1 and 0.60 V at tt and slow_cold and the handoff runs still stopped with a time step too small 14 to 28 ns after a CLK edge (doc/notes/top-timestep-at-strobe-end.md)
   * - W2
     - Efficiency at 3:1, 0.32 V, 20 uA about 56% at tt and 54% at slow_cold by budget
     - fatal
     - Leaner slice with less gate charge, capacitor B's bottom plate on its less swinging node, stronger S6 drive from a coupling capacitor; the slice testbench now counts the group line
     - slice, 3:1, 0.32 V, line drive counted, outputs held at 0.70 to 0.80 V: 65.9% at tt, 64.5% at slow_cold, 66.7% at fast_hot per firing, so 66% is met only at fast_hot. With the outputs at the corner's vdd (the testbench now in use) slow_cold gives 63.7% at 0.30 V; fast_hot was not rerun on the schematic. Fixed draw from VOUT at tt: clock generator 0.21 uW plus 0.44 uW of line charge, controller 0.774 uW at the activity of a 20 uA run, comparator 0.25 uW, so 0.7 uW is not met. conv, with the controller's draw counted, in the CI run of commit dfa265c: 61.99, 60.52 and 60.09% at 3:1, 0.32 V and tt, slow_cold, fast_hot, 70.57, 69.56 and 67.57% at 2:1, 0.42 V (met); losses per block in doc/losses.rst
   * - W3
     - No-load input power about 2.2 to 3 uW against 2 uW
     - fatal
     - noload runs the controller on transistors, starts under the falling trip so that PGOOD resets the flops, and is lifted through the rising trip by its bench source; KLU with the default charge tolerance
     - noload at tt, the deck of the final commit run to 50 us by ngspice: 1.798 uW from the fifth to the thirteenth firing (21.78 to 30.78 us), met, with VOUT rising from 0.736 to 0.744 V over the window. The KLU deck once stopped at the input node 2.2 us in, so the testbench keeps the Sparse solver
   * - W4
     - FB sits at VOUT while PGOOD is low and takes about 5 us to reach two thirds of VOUT, so the first decisions after PGOOD are skips
     - fatal
     - Divider enabled by a PMOS at the top of the string, with the top compensation capacitor below the switch, so FB steps to two thirds of VOUT by charge sharing
     - fbdiv with EN rising at VOUT = 0.715 V: FB within 0.22, 1.60 and 1.65 mV of two thirds of VOUT 100 ns after the edge at tt, slow_cold and fast_hot, and 1.61 to 1.72 mV at the five crossed corners. handoff with VOUT lifted at 0.1 V/us and gmin 1e-10 (`signoff sim` and reruns of its decks): slow_cold runs through, PGOOD at 7.95 us, RUN at 14.0 us, VOUT at least 0.595 V after PGOOD and 0.751 V mean, though PGOOD was back at 6 mV at 10.09 us; tt gave 0.766 V mean over its whole window and stopped with a time step too small at 69.5 us, after the window, and fast_hot stopped at 19.0 us. The earlier lift in 0.2 us took PGOOD high for 0.23 us on the way (doc/notes/pgood-chatter-at-trip.md for the chatter at the trip)
   * - W5
     - Strobe timers fire 243 ns after the edge at slow_cold and the bank choice is taken inside the strobe
     - fatal
     - CC from the CLK edge and a delay line of long-channel inverters; the controller takes the decision and the bank on the falling edge of CC, and the clock generator gates each group line with its phase, so lines rise only after the strobe
     - clkgen: CC falls 25.5, 37.7 and 21.1 ns after the edge at tt, slow_cold and fast_hot, and no group line rises before it; at the crossed corner ss_hot (ss, 70 C) CC falls 41.4 ns after the edge. cmp, 30 samples, 1 mV: DEC settled 14.8 to 16.3, 27.6 to 30.6 and 10.2 to 11.7 ns after the CLK edge at tt, slow_cold and fast_hot, at least 5.6 ns before CC falls
   * - W6
     - Dark start at full light overshoots the device rating
     - serious
     - Pump input fed through 10 kOhm of rhigh, which bounds its current at fast_hot
     - darkstart at fast_hot: OV at 1.180 V, VOUT peak 1.188 V, top pump node 1.308 V against 1.5 V
   * - W7
     - The slow_cold conv start lost its initial condition through a failed operating point
     - serious
     - VOUT held at its start by a source that a bench switch disconnects after two periods; rshunt 1e10 in the whole-circuit testbenches, without which dynamic gmin, true gmin and source stepping all fail at slow_cold (doc/notes/top-slow-cold-operating-point.md)
     - conv at slow_cold, 3:1, 0.30 V, 20 uA (`signoff sim`, 25-transistor slice, previous pump and comparator): operating point by dynamic gmin stepping, 0.746 V, 8.3 mV, 62.5%. CI run: every conv run at slow_cold starts from its operating point and gives a figure (0.728 to 0.758 V)
   * - W8
     - pump_0v35 and cmp_offset met by under 1%
     - serious
     - Pump input switches bootstrapped from the other phase and wider output fingers; comparator reference network that copies the divider's switched top capacitor, which removed a 2 to 3 mV nominal offset
     - pump at slow_cold: 0.510 uA against 0.3 uA, 30 mismatch samples 0.260 to 0.442 uA. cmp, 30 samples: -8.63 to 7.40, -9.13 to 6.79 and -9.95 to 8.82 mV at tt, slow_cold and fast_hot, so at least 17% of margin on 12 mV
   * - W9
     - The group lines were in no budget
     - serious
     - The slice testbench drives each group line through a copy of the clock generator's line driver from the unit's own output, with the line's wire load
     - slice at tt, 3:1, 0.32 V: the line costs about 47 fC a firing, 4% of the packet; the per-firing figures of W2 include it
   * - W10
     - A co-simulated controller can hide a failing efficiency row
     - serious
     - The co-simulation draws from VOUT the charge that the synthesised netlist takes on transistors for each strobe and each changed bit (W15); the two project rows of W10 as planned (0.25 uW, 61.5%) are not built (core_power_rows)
     - ctrl in the CI run of commit dfa265c: 0.388, 0.324 and 0.589 uW at tt, slow_cold and fast_hot on its decision pattern, the co-simulated draw within 0.8% of the netlist's (row ctrl_draw_model)
   * - W11
     - Before RUN at 0.60 V the pump swamps regulation
     - serious
     - STOP = (PGOOD and (RUN or DECIDED)) or OV in the controller
     - conv at fast_hot, 2:1, 0.60 V, RUN low, with gmin 1e-10 (`signoff sim`, the conv half of `make pump-beside`): VOUT peak 0.815 V at 1 uA and 0.769 V at 20 uA over 4 to 54 us, against OV rising at 0.978 V at fast_hot in the pgood testbench. The handoff at the same point was not run with the present testbench (earlier it stopped with a time step too small at 16.5 us)
   * - W12
     - CLK stopping with RUN high leaves VOUT with no source
     - serious
     - PGOOD falls at the falling trip, the controller resets and the ring restarts whatever RUN is; the radio drops its load with PGOOD
     - clk_loss at tt (`make clk-loss`, on the circuit before this work's slice, pump and comparator changes): VOUT at least 0.574 V, PGOOD falls 81 us after CLK stops and returns 25.5 us later, and VOUT averages 0.755 V once CLK is back
   * - W13
     - The CI time budget did not close
     - serious
     - Run time taken down by design (W1); run limits of 30 minutes for conv, 40 for handoff, 60 for chain and 150 for noload, whose run reaches 50 us
     - CI run on a fresh clone of commit 1546077: 477 CPU minutes (user) in 86 minutes on 8 cores, against 240. By run folder (one thread a run, eight at a time): 24 conv runs 309 minutes, 90 comparator samples 67 (113 before the decision-time run left the samples), 36 pump runs 56, three handoff runs 38 (two stopped early), chain 30, noload 4 (stopped early), darkstart 1. The run ended SIGNOFF FAIL on three rows whose runs gave no value and were not listed yet, so make stopped before signoff/weald_slice.toml. Not met; the excess is the whole-circuit run time of W1
   * - W14
     - The co-simulated controller gets no reset edge, because the bridge forwards at time zero only inputs that differ from 0, so its state can stay unknown and the bridge drives unknown enables low
     - fatal
     - The power-on source holds PGOOD into the model high, pulls it low at 3 ns and releases it to the circuit at 9 ns; a testbench-side wrapper (benches/weald_ctrl_check.sv) raises a flag while any output is unknown with PGOOD high, and every whole-circuit testbench prints an error, which voids the run, when the flag rises
     - conv at tt, 3:1, 0.32 V, 20 uA, 3 us: flag 0, VOUT 0.758 V. Whole-circuit runs of the signoff run of commit 0b49868: no run printed the error. With the old power-on pulse at tt, 3:1, 0.34 V, 15 uA the present RTL still reset through its strobe input and the flag stayed 0, so the flag has not yet been seen to fire. The sixteen conv points of the review's set (make cosim-set, 54.2 us each, tt and fast_hot): every run regulated up to its end or its stop, VOUT 0.740 to 0.767 V after 4 us, flag 0 in every run that finished; four stopped with a time step too small, 22 ns after a CLK edge (fast_hot 3:1 0.37 V 5 uA at 13.02 us, tt 2:1 0.43 V 5 uA at 28.02 us, fast_hot 2:1 0.53 V 5 uA at 29.52 us and 2:1 0.57 V 15 uA at 21.52 us, see W17). With the time step guard of commit 6ff3db7 the same set gave VOUT means of 0.750 to 0.754 V, flag 0 in all 15 runs that finished, and one stop (fast_hot 2:1 0.53 V 5 uA at 28.27 us). With the final guard (commit 1f9e79a) all 16 ran to their end, VOUT means 0.750 to 0.754 V, flag 0 in every run. The clock-gated candidate is not put back, because the controller's own bench and reset test are not built
   * - W15
     - Efficiency rows met without the controller's core
     - fatal
     - conv draws the core's measured charge; five-flop controller clocks only what changes; divider string doubled
     - conv, CI run of commit dfa265c: 61.99, 60.52, 60.09% at 3:1, 0.32 V
   * - W16
     - The slice's output-resistance figure is a slope between held outputs, not the open-circuit definition of the row
     - serious
     - rout_kohm is now (ratio vin - vdd)/(16 iout) of the middle unit at the corner's vdd; the slope is printed beside it as rout_slope_kohm
     - slice, schematic, 3:1, 0.30 V: 6.52, 7.34 and 7.03 kOhm at tt, slow_cold and fast_hot (`signoff sim`). Extracted (signoff run of commit 0b49868): 6.47, 8.67 and 6.90 kOhm, missed at slow_cold. A stronger drawn slice is open
   * - W17
     - Whole-circuit runs stop with a time step too small
     - serious
     - A step across a fast regenerative transition (the strobe's delay line into its sharpeners, the comparator's latch and buffers, the power-good buffer with the controller's reset) yields a non-finite Newton iterate, and ngspice evaluates the kit's OSDI devices at the last iterate, so every smaller step restarts from it (doc/notes/top-timestep-nan.md). Fix: a testbench step guard (benches/weald_step_guard.va, OpenVAF, loaded by signoff/weald.toml) on the ten nodes where such switching starts bounds each step by the node's slope, with a window on the delay line's last slow stage and short steps while the power-good and OV buffers cross their next stage's threshold (doc/notes/top-timestep-guard.md); the circuit is unchanged
     - Before: signoff run of commit 0b49868, seven of 33 whole-circuit runs stopped; make cosim-set four of 16; crossed conv one of two. With the first guard (commit 6ff3db7): one of 33 (chain at 107.53 us), one of 16 (fast_hot 2:1 0.53 V 5 uA at 28.27 us), none of two; the extended guard ran that 28.27 us stop and the noload stop through, and in the CI run of commit 609905c every one of the 33 whole-circuit runs ran to its end (chain 0.767 V, noload 2.160 uW, handoff 0.766, 0.389 and 0.753 V at tt, slow_cold and fast_hot), and again in the CI run of commit 1f9e79a; make cosim-set with it: 0 of 16. Met for the locked set and the sixteen-point set
   * - W18
     - PGOOD falls back after its first rise when 20 uA is drawn from the PGOOD edge
     - fatal at system level
     - 2 fF cap_cmim from PGOOD back to the input stage's output, lower PGOOD tap raised from 0.350 to 0.354 of VOUT; project rows pgood_hold_handoff and pgood_hold_chain (lowest PGOOD after the rise as a share of VOUT, at least 0.5)
     - pgood load-step case: ratio 0.002, 0.876 and 0.569 before, 1.000 after at tt, slow_cold and fast_hot; trips 0.717/0.589, 0.688/0.522 and 0.719/0.605 V. handoff at fast_hot (signoff run of commit 0b49868): 0.997. Signoff run of commit 6ff3db7, where the handoff runs finish: 0.995 at tt and 0.997 at fast_hot, met; 0.06 at slow_cold, because the rail itself collapses after PGOOD there (empty flying capacitors at the handoff, doc/notes/top-handoff-slow-cold.md), which stays pending with the handoff row; a port PGOOD released only after the main stage's first skip held at 0.98 with VOUT at 0.755 V at every corner, but deadlocked the chain testbench, whose radio clocks from PGOOD, and was not taken. Chain (CI runs of commits 609905c and 1f9e79a): 0.997, met
   * - W19
     - The 1 uA rows measure the bench's start packet
     - serious
     - At 1 uA conv holds VOUT at 0.765 V, above the regulation level, for its two clock periods, so the decisions under the hold skip and the gear falls as at that load; the meter's window (--start-after) starts at the first rising CLK edge after the first fire once the hold opens, the end of the first skip run, which it prints as skip_end_us; 1 uA runs are 66.2 us long. The meter's tests gain a waveform whose first fire is at a known time
     - pytest: 17 passed. Signoff run of commit 6ff3db7: first skip run ending at 5.03 to 5.79 us at 1 uA (1.03 to 1.04 us at 20 uA). vout_3to1_0v40_1ua 0.752, 0.752 and 0.753 V, vout_2to1_0v60_1ua 0.756, 0.755 and 0.756 V (tt, slow_cold, fast_hot); ripple at 2:1, 0.60 V, 1 uA 20.9, 16.3 and 14.7 mV, against 61.8 mV at tt and 66.4 mV at fast_hot from the start packet before
   * - W20
     - The meter counts the output capacitor's stored energy
     - serious
     - The output ammeter of conv is in series with the load current alone; the meter's tests gain a case that charges 500 pF by 20 mV over the window with a known answer
     - pytest: 13 passed. conv, 3:1, 0.32 V, 20 uA (signoff run of commit 0b49868): 64.8, 63.4 and 63.6% at tt, slow_cold and fast_hot, against 64.3, 62.9 and 62.2% with the capacitor counted in the CI run of commit 1546077
   * - W21
     - A RANGE change fires the reloaded gear on a bank that still holds the old ratio
     - minor
     - Not made yet
     - Open
   * - W22
     - The crossed passives were crossed for the resistors alone
     - serious
     - make crossed adds ss with cap wcs and ff with cap bcs, runs the comparator at every crossed corner and conv at 3:1, 0.30 V, 20 uA at the two new crossings
     - make crossed on the circuit of commit 0b49868: every block works at ss_capwcs and ff_capbcs; pump 0.552 and 18.7 uA, slice 5.96 and 5.73 kOhm, PGOOD trips 0.689/0.520 and 0.720/0.604 V, comparator offsets of two samples within -2.2 to 0.5 mV. conv at 3:1, 0.30 V, 20 uA: 0.747 V, 11.3 mV and 60.7% at ff_capbcs; at ss_capwcs the run stopped with a time step too small at 11.78 us (W17). With the time step guard of commit 6ff3db7 (`signoff sim scripts/crossed.toml conv`): 0.747 V, 17.8 mV and 65.3% at ss_capwcs, 0.747 V, 11.3 mV and 60.7% at ff_capbcs, both run through. What failed at the crossings: the strobe ending 41.4 ns after the edge at ss_hot and the slice at 7.23 kOhm at ss_bcs, both listed under corners_closed
   * - W23
     - CI takes 314 CPU minutes
     - serious
     - No change aimed at run time in this work
     - CI run on a fresh clone of commit 25569a1 (`bash .ci/run`, empty HOME): 156 CPU minutes (user) in 25 minutes on 8 cores, with seven whole-circuit runs cut short by their stops. CI run on a fresh clone of commit 609905c, every whole-circuit run finished: 230 CPU minutes (user) in 38.5 minutes on 8 cores; by run folder conv 133 (4.6 to 7.0 CPU s per simulated us), comparator 24, pump 21, handoff 19, noload 18, chain 15, darkstart 0.3 minutes; under 240, with signoff/weald_slice.toml not reached in that run. The CI run of commit 1f9e79a (both configurations, SIGNOFF OPEN) took 253 CPU minutes in 44 minutes, and the CI run of commit e9969e5, with the machine to itself, 254 (conv 142); not met, the excess is conv's run time with the guard
   * - W24
     - PGOOD falls late on a fast droop
     - serious
     - Not made yet
     - Open
   * - D1
     - No document named the input source that every figure assumes
     - minor
     - The README's VIN row names it: 1 nF at the pin, fed through 10 Ohm
     - Documents only
