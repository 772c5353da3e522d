# WEALD

WEALD is a dual-range step-up harvester interface for a quartz-free sensor radio, in transistor-level IP on IHP SG13G2. It takes an on-chip photovoltaic cell at 0.30 to 0.60 V and delivers a regulated 0.75 V rail at up to 20 uA. The main stage is a series-parallel switched-capacitor converter that multiplies by 3 (RANGE high, 0.30 to 0.40 V) or by 2 (RANGE low, 0.40 to 0.60 V). It is split into sixteen unit slices in two interleaved banks of groups of 1, 1, 2 and 4 units. The output is compared on both edges of the 2 MHz run clock, and each decision fires between one and eight units of the next bank, as set by a gear that follows the load. A subthreshold ring and a four-stage charge pump start the rail from 0 V, and a power-good detector hands it to the radio.

Every analog block is a hand-written transistor circuit on the kit's devices. The controller is synthesisable SystemVerilog, synthesised to the kit's standard cells and simulated as their transistors in its own testbench and in noload. In the other whole-circuit testbenches its RTL is co-simulated, with every output driving the analog blocks through a kit buffer on VOUT, and the co-simulation draws from VOUT the charge that the synthesised netlist takes on transistors for each strobe and each changed bit. The unit slice is drawn by a klayout.db script and judged on its own extracted netlist; the whole-circuit testbenches still simulate its schematic. The model, the controller's own checks and flow, the datasheet and several corner cases are still open (signoff/pending).

## Block diagram

```
                 weald_ring --PHI,PHIB--> weald_pump -------------------------+
  VIN ---+---------^ STOP                                                      |
         |         |                                                           |
         |      weald_pgood <--------------------------------------------- VOUT +---> radio
         |        | PGOOD, OV                                                  |
         |      weald_fbdiv --FB--> weald_cmp <-- VREF                         |
         |                             | DEC                                   |
  CLK ---|--> weald_clkgen --CC, CK--> weald_ctrl <-- RANGE, RUN, PGOOD, OV    |
         |        ^  ENA, ENB  <-------' | R3A, R3B, STOP                      |
         |        | TA[3:0], TB[3:0]     v                                     |
         +----> weald_slice x 16, bank A and bank B, groups of 1, 1, 2, 4 ----+
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VIN | supply in | 0.30 to 0.60 V | photovoltaic cell; every figure assumes 1 nF at the pin, fed through 10 Ohm |
| VOUT | supply out | 0.75 V | regulated rail, 0 to 20 uA; every block runs from it or from VIN |
| VSS | ground | 0 V | |
| CLK | in | radio rail | 2 MHz run clock, both edges used |
| RUN | in | radio rail | high once the radio runs, ends cold start |
| RANGE | in | strap | tied to VOUT for 3:1, to VSS for 2:1, valid before PGOOD |
| VREF | in | 0.5 V | reference from the radio or bench; it must be settled before the first CLK edge, and the comparator's reference filter needs about 60 us after VREF is applied |
| PGOOD | out | VOUT | releases the load |

The radio must not draw more than the cold-start pump current before its first CLK edge. From PGOOD on, with CLK running, the full 20 uA may be drawn.

## Blocks

| Block | File | Supply | Function |
|---|---|---|---|
| weald_ring | cells/weald_ring.spice | VIN | five-stage ring with STOP, 0.35 um devices, PHI and PHIB buffers |
| weald_pump | cells/weald_pump.spice | VIN | four cross-coupled stages, 8 x 12.1 pF cap_cmim, input switches bootstrapped from the other phase, 10 kOhm input resistor that bounds the dark-start peak |
| weald_pgood | cells/weald_pgood.spice | VOUT | 20 MOhm rhigh string with switched taps and two trip stages, PGOOD and OV, 2 fF from PGOOD back to its input stage so that it holds through the radio's load step |
| weald_fbdiv | cells/weald_fbdiv.spice | VOUT | rhigh 1:2 divider of 14.4 MOhm with 2.2 pF over 0.9 pF compensation, switched in at the top by PGOOD so that FB is two thirds of VOUT at once |
| weald_cmp | cells/weald_cmp.spice | VOUT | StrongARM with 6 um2 NMOS pair, reference network that copies the divider's switched top capacitor, SR latch |
| weald_clkgen | cells/weald_clkgen.spice | VOUT | CLK buffer, CC strobe from each CLK edge through a delay line (no RC timer), group lines gated by the clock phase |
| weald_ctrl | rtl/weald_ctrl.sv | VOUT | decision at the end of each strobe for the bank that starts at that edge, gear, STOP, reset from PGOOD; five flops (each bank's decision and the gear), each clocked only at a strobe that changes it, and two ratio latches; 56 cells, 510 transistors |
| weald_slice | cells/weald_slice.spice, layout/weald_slice.py | VIN, VOUT | unit cell, two 12.5 pF cap_cmim (each two 91.2 x 45.6 um halves), eight switches with bootstrapped drivers, break-before-make from two rhigh timers, 25 transistors; the units parameter sizes a group; drawn, 187.4 x 147.0 um |

cells/weald.spice holds the top level weald and weald_core, which is everything but the controller. `make` synthesises the controller with Yosys onto the sg13g2 standard cells and writes build/weald_ctrl.spice, which the ctrl and noload testbenches simulate as the cells' transistors, and compiles the RTL with Icarus, inside a testbench-side wrapper (benches/weald_ctrl_check.sv), into build/weald_ctrl_check.vvp for the co-simulation (benches/ctrl_cosim.spice). The co-simulated controller sees PGOOD high, then low, then following the circuit after time zero, so it leaves reset in a known state, and a run in which any controller output is unknown while PGOOD is high prints an error and gives no figures. Its supply draw comes from benches/ctrl_draw.spice, which `make ctrl-draw` writes from the ctrl testbench at the three locked corners (leakage, and charge per strobe, per changed gear bit and per changed output or DEC bit); the ctrl testbench runs the model beside the netlist and a project row holds their draws within 10% at every corner. A corner missing from that table voids the run in the same way.

## Results

Every figure below is from the schematic with estimated wire loads unless it says extracted. The rows of the specification are judged by `signoff run signoff/weald.toml`, whose last line is the verdict: only SIGNOFF PASS is signed off. Unless a row says otherwise, the figures come from the CI run, `bash .ci/run` on a fresh clone of commit dfa265c with an empty HOME (`make test`), which ended SIGNOFF FAIL on signoff/weald.toml only because noload stopped before its thirteenth firing and gave no figure (see noload_input_power), so make did not go on to signoff/weald_slice.toml; with the co-simulated controller and its measured supply draw in every whole-circuit row but noload, and the time step guard of doc/notes/top-timestep-guard.md in every whole-circuit testbench. The worst corner is named for each row.

| Row | Limit | Figure | Run |
|---|---|---|---|
| vout_3to1_0v30_20ua | 0.70 to 0.80 V | 0.738 V at slow_cold, 0.748 V at tt and fast_hot | conv, CI run |
| vout_2to1_0v40_20ua | 0.70 to 0.80 V | 0.724 V at slow_cold, 0.735 V at tt, 0.740 V at fast_hot | conv, CI run |
| vout_3to1_0v40_1ua | 0.70 to 0.80 V | 0.752 V at every corner; window after the first skip run (ends 4.8 to 5.8 us) | conv, CI run |
| vout_2to1_0v60_1ua | 0.70 to 0.80 V | 0.754 V at slow_cold, 0.755 V at tt and fast_hot; ripple 16.3, 20.7 and 14.3 mV | conv, CI run |
| ripple_3to1_20ua | at most 40 mV | 31.6 mV at tt and 0.40 V, 29.1 mV at fast_hot and 0.40 V, 26.7 mV at slow_cold and 0.40 V; 14.9 to 21.6 mV at 0.30 V | conv, CI run |
| ripple_2to1_20ua | at most 40 mV | 32.7 mV at slow_cold and 0.60 V, 29.7 mV at fast_hot, 27.9 mV at tt, 10.1 to 10.9 mV at 0.40 V | conv, CI run |
| eff_3to1_0v32 | at least 60% | 60.09% at fast_hot, 60.52% at slow_cold, 61.99% at tt, with the controller core's measured draw from VOUT (0.89, 0.79 and 0.77 uW; doc/losses.rst) | conv, CI run |
| eff_2to1_0v42 | at least 60% | 67.57% at fast_hot, 69.56% at slow_cold, 70.57% at tt, the controller's draw counted | conv, CI run |
| eff_3to1_0v32_stretch | at least 70% at tt | 61.99%, not met | conv, CI run |
| chain_from_dead | 0.70 to 0.80 V at tt | 0.760 V; PGOOD at 35.0 us, RUN at 44.0 us | chain, CI run |
| handoff | 0.70 to 0.80 V | 0.389 V at slow_cold, missed: the rail collapses after PGOOD because the slices reach it with empty flying capacitors (doc/notes/top-handoff-slow-cold.md); 0.760 V at tt, 0.744 V at fast_hot | handoff, CI run |
| noload_input_power | at most 2 uW at tt | 1.798 uW from the fifth firing (21.78 us) to the thirteenth (30.78 us), controller on transistors; VOUT rose from 0.736 to 0.744 V over the window, so about 0.33 uW of the figure charges the output capacitor | a copy of benches/noload.sp of the final commit run by ngspice on its own (extra waveforms saved), not the CI run, whose 28 us ended before the thirteenth firing |
| pump_0v35 | at least 0.3 uA | 0.510 uA at slow_cold, 4.52 uA at tt, 19.7 uA at fast_hot | pump, signoff run of commit 0b49868 and CI run |
| ring_start | above 0 kHz | 289 kHz at slow_cold, 10.5 MHz at fast_hot | pump, CI run |
| pump_0v30_stretch | above 0 uA | 0.089 uA at slow_cold | pump, CI run |
| start_mismatch_ring, start_mismatch_pump | above 0, 30 samples | 254.6 to 400.2 kHz and 0.260 to 0.442 uA | pump, slow_cold, CI run |
| cmp_offset | within 12 mV at 3 sigma | -10.36 to 8.43 mV at fast_hot (30 samples at each corner) | cmp, CI run |
| darkstart_device_voltage (own row) | at most 1.5 V at fast_hot | 1.323 V | darkstart, CI run |
| pgood_hold_handoff (own row) | PGOOD at least half of VOUT from its first rise | 0.06 at slow_cold, missed (the rail collapses, see handoff); 0.995 at tt, 0.997 at fast_hot | handoff, CI run |
| pgood_hold_chain (own row) | as above, at tt | 0.997 | chain, CI run |
| eff_core_3to1_0v32, eff_core_2to1_0v42 (own rows) | at least 60% with the controller's draw counted, every corner | as eff_3to1_0v32 and eff_2to1_0v42, which conv now measures with that draw | conv, CI run |
| ctrl_draw_model (own row) | co-simulated draw within 10% of the netlist's | 0.77, 0.50 and 0.80% at tt, slow_cold and fast_hot | ctrl, CI run |
| slice_rout_3to1_0v30 (signoff/weald_slice.toml) | at most 7 kOhm, extracted | 6.47 kOhm at tt, 6.90 kOhm at fast_hot; 8.67 kOhm at slow_cold, missed (7.34 kOhm on the schematic) | slice, extracted, CI run of commit e9969e5 (the slice has not changed since) |
| model, controller and flow rows | as locked | not built | |

Whole-circuit runs used to stop with a time step too small: a step of about a nanosecond across a fast regenerative switch gave a non-finite Newton iterate, from which ngspice restarts every smaller step (doc/notes/top-timestep-nan.md). A testbench step guard on the ten nodes where such switching starts (benches/weald_step_guard.va, compiled by `make` with OpenVAF) bounds each step by the node's slope; the circuit is unchanged (doc/notes/top-timestep-guard.md). In the CI run of commit dfa265c every whole-circuit run went to its end with no stop. The conv run at slow_cold, 3:1, 0.30 V finds its operating point only through ngspice's transient fallback, and signoff notes this; the co-simulated controller's draw is zero at the operating point so that the fallback closes (doc/notes/top-operating-point-draw.md). The planted pump fault is caught by pump_0v35. The whole-circuit testbenches simulate the slice schematic, because the extracted slice has no units parameter for the 2- and 4-unit groups.

CPU time: the CI run of commit dfa265c took 512 CPU minutes (user) in 85 minutes on 8 cores, against the 240 that a 2-core machine finishes inside CI's 120 minutes, so the budget is not met; it stopped before signoff/weald_slice.toml. Its run folders took, one ngspice thread each and eight at a time: conv 344 minutes for its 24 runs (11 to 19 minutes a run, about 15 CPU s per simulated microsecond), noload 38, handoff 40 for three runs, chain 29, comparator 46 for 90 samples, pump 34 for 36 runs, ctrl 6, darkstart 0.4. Other simulations of this work shared the machine for most of that run (two ngspice runs for its first 20 minutes, up to six in its last 25), and the unchanged comparator and pump benches took 1.7 and 1.5 times their minutes of the CI run of commit 609905c, so part of the rise is the machine; conv itself took 2.5 times as long as then, of which the co-simulated controller's draw accounts for about a tenth (doc/notes/top-efficiency-controller-draw.md). With one other run beside it, the typical conv run (`make conv`, commit dfa265c) took 9.9 CPU minutes for 54.2 us, 11.0 CPU s per simulated microsecond, over the limit of 10 of design review W1, against 4.6 to 7.0 in the CI run of commit 609905c. The rest of the rise in conv has not been traced. Losses per block and corner at 3:1, 0.32 V and 20 uA are in doc/losses.rst.

### Drawn slice

![weald_slice layout](doc/weald_slice_layout.png)

layout/weald_slice.py places the kit's PCells and draws the slice in 187.4 by 147.0 um; `make layout` writes build/gds/weald_slice.gds. signoff/weald_slice.toml finds no DRC violation, extracts 428.7 fF of wiring, and catches the planted layout fault (bootstrap capacitor tabs under the TopMetal1 minimum width). LVS is open, because the schematic still carries its estimated wire loads as ideal capacitors.

### Crossed corners

`make crossed` runs each block's testbench at seven corners crossed against the locked ones: ss at 70 C (ss_hot), ff at 0 C (ff_cold), ff with vdd at 0.70 V (ff_low), ff with worst-case resistors and capacitors (ff_wcs), ss with best-case ones (ss_bcs), and the MIM capacitance crossed against the transistors, ss with cap wcs (ss_capwcs) and ff with cap bcs (ff_capbcs), since the locked corners put the least capacitance with slow devices and the most with fast ones. It then runs conv at 3:1, 0.30 V and 20 uA at the last two. Figures from one `make crossed` run on the circuit of commit 0b49868 (schematic) for the ring, pump, power-good, clock generator and slice, whose circuits have not changed since, and from its fbdiv, cmp, ctrl and conv benches rerun on commit dfa265c, in the order ss_hot, ff_cold, ff_low, ff_wcs, ss_bcs, ss_capwcs, ff_capbcs:

| Block | Figure | Outcome |
|---|---|---|
| weald_ring | starts at every corner; 53 to 100 rises in its window at the ss corners (0.30 V), over 1,000 at the ff corners (0.60 V) | works |
| weald_pump | 2.98, 9.17, 19.7, 18.6, 0.508, 0.552 and 18.7 uA into 0.70 V at 0.35 V | meets 0.3 uA |
| weald_pgood | rising trip 0.699, 0.724, 0.714, 0.716, 0.690, 0.689 and 0.720 V, falling 0.575, 0.598, 0.605, 0.601, 0.523, 0.520 and 0.604 V, OV rising 0.937 to 1.032 V | inside the trip budget |
| weald_fbdiv | FB within 2.93 to 3.22 mV of two thirds of VOUT 100 ns after EN rises (circuit of commit dfa265c) | meets 5 mV |
| weald_clkgen | CC ends 41.4, 17.2, 25.5, 21.1, 37.7, 37.7 and 21.1 ns after the edge; no group line rises early | CC ends past 40 ns at ss_hot |
| weald_cmp | offset of two samples within -7.07 to 4.20 mV at every corner (circuit of commit dfa265c) | works |
| weald_ctrl | unit sequence 4, 5, 6, 7, skip, 7, skip, skip at every corner; 0.329, 0.459, 0.451, 0.589, 0.324, 0.324 and 0.589 uW (circuit of commit dfa265c); the co-simulated draw within 0.8% of the netlist's where the draw table has the corner's transistors and temperature, and no entry at ss_hot and ff_cold, where a co-simulated whole-circuit run would be voided | works; over the 0.25 uW budget everywhere |
| weald_slice | 6.94, 4.66, 4.64, 4.66, 7.23, 5.96 and 5.73 kOhm on the open-circuit definition (3:1 at the corner's input, 0.30 V for ss and 0.60 V for ff) | misses 7 kOhm at ss_bcs, as at slow_cold |
| whole circuit | conv at 3:1, 0.30 V, 20 uA with the controller's draw counted (`signoff sim scripts/crossed.toml conv` on commit dfa265c): 0.746 V, 20.3 mV and 61.9% at ss_capwcs, 0.739 V, 21.1 mV and 57.4% at ff_capbcs (no efficiency row stands at 0.30 V) | works |

Block testbenches with no locked row, from `signoff sim signoff/weald.toml BENCH --corner CORNER`:

| Block | Figure | Run |
|---|---|---|
| weald_slice | 6.52, 7.34 and 7.03 kOhm at tt, slow_cold and fast_hot on the open-circuit definition (3:1, 0.30 V); 4.81 kOhm for 16 units as a slope and 65.9% per firing with the group line counted (3:1, 0.32 V, tt, outputs held at 0.70, 0.75 and 0.80 V); 63.7% and 11.3 kOhm at slow_cold (3:1, 0.30 V) with the outputs held at its vdd of 0.70 V and 50 mV either side; 64.5% at slow_cold and 66.7% at fast_hot (3:1, 0.32 V) with the outputs at 0.70 to 0.80 V, before the testbench followed vdd; 25 transistors | slice, `signoff sim` at each corner |
| weald_clkgen | CC from 1.8 to 25.5 ns after each edge at tt, ending 37.7 ns after it at slow_cold; 0.21 uW plus 0.44 uW of line charge at tt; 62 transistors | clkgen, each corner |
| weald_cmp | DEC settled 14.8 to 16.3, 27.6 to 30.6 and 10.2 to 11.7 ns after the CLK edge at 1 mV (tt, slow_cold, fast_hot); 0.25 uW at tt with DEC flipping every strobe | cmp in the CI run of commit 3f05bb9, whose testbench then ran the decision-time case on every sample; `make cmp-decide` runs it now |
| weald_fbdiv | FB within 0.38, 3.08 and 3.10 mV of two thirds of VOUT 100 ns after EN rises at tt, slow_cold and fast_hot (VOUT at the corner's vdd); the 14.4 MOhm string draws about 40 nW at tt | fbdiv, each corner, on commit dfa265c |
| weald_pgood | PGOOD 0.717 V rising, 0.589 V falling, OV 0.988 V at tt; 0.688 and 0.522 V at slow_cold, 0.719 and 0.605 V at fast_hot; with 20 uA drawn from the PGOOD edge (load_step=1) PGOOD stays at VOUT from its first rise at every corner, against 0.002 of VOUT at tt before the hold capacitor | pgood, each corner |
| weald_ctrl | units per decision 4, 5, 6, 7, skip, 7, skip, skip for the test pattern; 0.388, 0.324 and 0.589 uW at tt, slow_cold and fast_hot, and the co-simulated model's draw within 0.77, 0.50 and 0.80% of the netlist's (row ctrl_draw_model); 56 cells | ctrl, CI run |
| CLK loss | CLK stopped 200 us with RUN high at tt: VOUT at least 0.574 V, PGOOD falls after 81 us and returns 25.5 us later, 0.755 V once CLK is back (circuit before this work's slice, pump and comparator changes) | clk_loss, tt |

The open items, with their figures and reasons, are listed in signoff/pending, which CI prints. Design failures met on the way and their fixes are in doc/notes/, and the design review is in doc/design_review.rst.

## Use

```
make setup && make conv
make test
```

The first command installs the meter's Python packages and runs one typical conv point (3:1, 0.32 V, 20 uA, 54 us of simulated time), which took 9.9 CPU minutes on this machine at commit dfa265c. The second runs the meter's tests with pytest, draws the slice (`make layout`), and runs `signoff run signoff/weald.toml` and `signoff run signoff/weald_slice.toml`. One bench at one corner is run by `make bench BENCH=pump CORNER=slow_cold`, with `AT=vin=0.40` to set a parameter.

Cases outside CI have their own targets: `make crossed` runs each block's testbench at the crossed corners of scripts/crossed.toml and conv where the MIM capacitance is crossed, `make cosim-set` runs conv at sixteen points outside the locked rows at tt and fast_hot (a regression set for the co-simulation and the time step failures), `make clk-loss` stops CLK for 200 us with RUN high, `make pump-beside` runs conv at 2:1, 0.60 V and fast_hot with RUN held low, and handoff at the same point, and `make cmp-decide` runs the comparator's decision time and power with DEC flipping at the three corners and 30 samples.

Required tools: `signoff`, the project's sign-off command, whose last line decides (only SIGNOFF PASS is signed off); ngspice 45 with XSPICE and its Icarus co-simulation library; OpenVAF, which compiles the whole-circuit testbenches' time step guard (benches/weald_step_guard.va); Icarus Verilog; Yosys with read_slang; KLayout with the kit's PCells; the IHP SG13G2 PDK under `$PDK_ROOT`; Python 3 with numpy, scipy and pytest. `bash .ci/run` installs what the machine lacks and runs the tests.

## Efficiency meter

weald/meter.py reads the waveform that the conv testbench writes (conv.dat), finds the rising run-clock edges, skips the settling cycles (20 by default, 8 as the sign-off runs it, since conv starts at the rail and releases it after two cycles) and integrates VIN and VOUT energy over the next 100 whole cycles. It prints eff_pct, vout_mean and ripple_mv. As the sign-off runs it (--start-after 1.01e-6), the window starts no earlier than the first rising clock edge after the first fire once conv's output hold opens, the end of the first skip run, which it prints as skip_end_us; conv writes the sum of its group lines as the column fired for this. Input energy is the VIN pin's alone; the testbench lists the energy of the clock, RUN and VREF sources beside it. Output energy is the load's alone, because the testbench's output ammeter is in series with the load current and not with the 500 pF, so a window whose ends sit at different levels does not count the capacitor's stored energy as delivered (a test case charges 500 pF by 20 mV over the window and checks the answer). A missing, truncated or garbled waveform, too few clock edges, or an energy of the wrong sign makes it exit non-zero.
