# WEALD

WEALD is a dual-range step-up harvester interface for a quartz-free sensor radio, in transistor-level IP on IHP SG13G2. It takes an on-chip photovoltaic cell at 0.30 to 0.60 V and delivers a regulated 0.75 V rail at up to 20 uA. The main stage is a series-parallel switched-capacitor converter that multiplies by 3 (RANGE high, 0.30 to 0.40 V) or by 2 (RANGE low, 0.40 to 0.60 V). It is split into sixteen unit slices in two interleaved banks of groups of 1, 1, 2 and 4 units. The output is compared on both edges of the 2 MHz run clock, and each decision fires between one and eight units of the next bank, as set by a gear that follows the load. A subthreshold ring and a four-stage charge pump start the rail from 0 V, and a power-good detector hands it to the radio.

Every analog block is a hand-written transistor circuit on the kit's devices. The controller is synthesisable SystemVerilog, synthesised to the kit's standard cells and simulated as their transistors in its own testbench and in noload. In the other whole-circuit testbenches its RTL is co-simulated, with every output driving the analog blocks through a kit buffer on VOUT. The whole circuit regulates at the typical and fast corners but does not yet start at the slow corner; the corners, mismatch beyond the locked rows, layout and the model come next.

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
| VIN | supply in | 0.30 to 0.60 V | photovoltaic cell |
| VOUT | supply out | 0.75 V | regulated rail, 0 to 20 uA; every block runs from it or from VIN |
| VSS | ground | 0 V | |
| CLK | in | radio rail | 2 MHz run clock, both edges used |
| RUN | in | radio rail | high once the radio runs, ends cold start |
| RANGE | in | strap | tied to VOUT for 3:1, to VSS for 2:1, valid before PGOOD |
| VREF | in | 0.5 V | reference from the radio or bench; it must be settled before the first CLK edge, and the comparator's reference filter needs about 30 us after VREF is applied |
| PGOOD | out | VOUT | releases the load |

The radio must not draw more than the cold-start pump current before its first CLK edge. From PGOOD on, with CLK running, the full 20 uA may be drawn.

## Blocks

| Block | File | Supply | Function |
|---|---|---|---|
| weald_ring | cells/weald_ring.spice | VIN | five-stage ring with STOP, 0.35 um devices, PHI and PHIB buffers |
| weald_pump | cells/weald_pump.spice | VIN | four cross-coupled stages, 8 x 12.5 pF cap_cmim |
| weald_pgood | cells/weald_pgood.spice | VOUT | 20 MOhm rhigh string with switched taps and two trip stages, PGOOD and OV |
| weald_fbdiv | cells/weald_fbdiv.spice | VOUT | rhigh 1:2 divider with 2.2 pF over 1.0 pF compensation, switched in at the top by PGOOD so that FB is two thirds of VOUT at once |
| weald_cmp | cells/weald_cmp.spice | VOUT | StrongARM with 6 um2 NMOS pair, reference filter matched to the divider, SR latch |
| weald_clkgen | cells/weald_clkgen.spice | VOUT | CLK buffer, CC strobe from each CLK edge through a delay line (no RC timer), group lines gated by the clock phase |
| weald_ctrl | rtl/weald_ctrl.sv | VOUT | decision at the end of each strobe for the bank that starts at that edge, gear, RANGE and bank registers, STOP, reset from PGOOD |
| weald_slice | cells/weald_slice.spice | VIN, VOUT | unit cell, two 12.5 pF cap_cmim, eight switches with bootstrapped drivers and break-before-make from the gate nodes, 35 transistors; the units parameter sizes a group |

cells/weald.spice holds the top level weald and weald_core, which is everything but the controller. `make` synthesises the controller with Yosys onto the sg13g2 standard cells and writes build/weald_ctrl.spice, which the ctrl and noload testbenches simulate as the cells' transistors, and compiles the RTL with Icarus into build/weald_ctrl.vvp for the co-simulation (benches/ctrl_cosim.spice).

## Results

Every figure below is from the schematic with estimated wire loads. The rows of the specification are judged by `signoff run signoff/weald.toml`, whose last line is the verdict: only SIGNOFF PASS is signed off. Unless a row says otherwise, the figures come from that run as made by `bash .ci/run` on a fresh clone of this work (the CI run), with the co-simulated controller in every whole-circuit row but noload. The CI run was stopped after 79 minutes, when every pump run, 22 of the 24 conv runs and 19 of the 90 comparator samples had finished, noload had run for 25 CPU minutes without a figure, and chain and handoff had not started; its circuits and testbenches are those of this commit, and only run limits and the pending list changed after it. Where the CI run gave no figure, the Run column names the `signoff sim signoff/weald.toml BENCH --corner CORNER` run that did.

| Row | Limit | Figure | Run |
|---|---|---|---|
| vout_3to1_0v30_20ua | 0.70 to 0.80 V | 0.752 V at tt, 0.754 V at fast_hot; no value at slow_cold | conv, CI run |
| vout_2to1_0v40_20ua | 0.70 to 0.80 V | 0.738 V at tt, 0.743 V at fast_hot; no value at slow_cold | conv, CI run |
| vout_3to1_0v40_1ua | 0.70 to 0.80 V | no value: time step too small at 54.0 us (tt) and 10.0 us (fast_hot) | conv, CI run |
| vout_2to1_0v60_1ua | 0.70 to 0.80 V | 0.767 V at tt and fast_hot; no value at slow_cold | conv, CI run |
| ripple_3to1_20ua | at most 40 mV | 21.1 and 33.2 mV at tt (0.30 and 0.40 V), 22.9 mV at fast_hot and 0.30 V | conv, CI run |
| ripple_2to1_20ua | at most 40 mV | 11.6 and 29.1 mV at tt (0.40 and 0.60 V), 11.5 and 31.9 mV at fast_hot | conv, CI run |
| eff_3to1_0v32 | at least 60% | 62.4% at tt; fast_hot stops at 28 us | conv, CI run |
| eff_2to1_0v42 | at least 60% | 71.9% at tt, 68.8% at fast_hot | conv, CI run |
| eff_3to1_0v32_stretch | at least 70% at tt | 62.4%, not met | conv, CI run |
| chain_from_dead | 0.70 to 0.80 V at tt | 0.772 V; PGOOD first at 55.6 us, RUN at 65.4 us, VOUT at least 0.719 V after PGOOD; PGOOD falls to 0 V once within 50 ns of its first rise | chain, tt, `signoff sim` |
| handoff | 0.70 to 0.80 V | 0.756 V at fast_hot (PGOOD at 3.7 us, VOUT at least 0.720 V after it); no value at tt (time reversal in the Icarus bridge at 10.4 us) or slow_cold (time step too small at 5.1 us) | handoff, `signoff sim` |
| noload_input_power | at most 2 uW at tt | no value yet | noload |
| pump_0v35 | at least 0.3 uA | 2.27 uA at tt, 0.301 uA at slow_cold, 9.33 uA at fast_hot | pump, CI run |
| ring_start | above 0 kHz | 2468 kHz at tt, 289 kHz at slow_cold, 10.5 MHz at fast_hot | pump, CI run |
| pump_0v30_stretch | above 0 uA | 0.499 uA at tt, 3.32 uA at fast_hot; slow_cold stops with a time step too small | pump, CI run |
| start_mismatch_ring, start_mismatch_pump | above 0, 30 samples | 245 to 466 kHz and 0.037 to 0.190 uA | pump, slow_cold, CI run |
| cmp_offset | within 12 mV at 3 sigma | -4.0 to 8.9 mV at tt (19 finished samples of the CI run); -7.8 to 13.4 mV at fast_hot (28 samples), and 7 fast_hot samples find no DEC flip in the decision-time step, not met | cmp, CI run and `signoff sim` at fast_hot |
| darkstart_device_voltage (own row) | at most 1.5 V at fast_hot | 1.498 V | darkstart, fast_hot, `signoff sim` |
| model, controller and flow rows | as locked | not built | |

A slow_cold conv run does not start: its operating point fails, and a start ramped from 0 V ends in a time-reversal error of the Icarus bridge. Every whole-circuit row is therefore open at slow_cold, and the corners are the next work.

The co-simulated whole circuit costs about 15 to 20 CPU seconds per simulated microsecond in steady regulation at tt and fast_hot (a conv run of 54 us takes 15 to 20 CPU minutes in the CI run, and a 6 us window at fast_hot took 100 s on a loaded machine), against a target of 6 and a limit of 10. The figure at slow_cold is not measured, because the run does not reach regulation.

Block testbenches with no locked row, from `signoff sim signoff/weald.toml BENCH --corner CORNER`:

| Block | Figure | Run |
|---|---|---|
| weald_slice | 4.90 kOhm for 16 units and 66.9% per firing (3:1, 0.32 V); 2.47 kOhm and 78.3% (2:1, 0.42 V); 6.47 kOhm and 65.2% at slow_cold (3:1, 0.30 V); 35 transistors | slice, tt and slow_cold |
| weald_clkgen | CC from 1.8 to 25.5 ns after each edge at tt, ending 37.7 ns after it at slow_cold; 0.21 uW plus 0.44 uW of line charge at tt; 62 transistors | clkgen, each corner |
| weald_cmp | DEC settled 10.5, 9.5 and 12.4 ns before CC falls at 1 mV (tt, slow_cold, fast_hot); 0.24 uW at tt | cmp, each corner |
| weald_fbdiv | FB within 1.65 mV of two thirds of VOUT 100 ns after EN rises at 0.715 V, every corner | fbdiv, each corner |
| weald_pgood | PGOOD 0.715 V rising, 0.577 V falling, OV 0.988 V at tt; 0.686 and 0.513 V at slow_cold | pgood, tt and slow_cold |
| weald_ctrl | units per decision 4, 5, 6, 7, skip, 7, skip, skip for the test pattern; 0.99 uW at tt | ctrl, tt |

The open items, with their figures and reasons, are listed in signoff/pending, which CI prints. Design failures met on the way and their fixes are in doc/notes/, and the design review is in doc/design_review.rst.

## Use

```
make setup && make conv
make test
```

The first command installs the meter's Python packages and runs one typical conv point (3:1, 0.32 V, 20 uA, 54 us of simulated time), which takes about 15 CPU minutes. The second runs the meter's tests with pytest and then `signoff run signoff/weald.toml`. One bench at one corner is run by `make bench BENCH=pump CORNER=slow_cold`, with `AT=vin=0.40` to set a parameter.

Required tools: `signoff`, the project's sign-off command, whose last line decides (only SIGNOFF PASS is signed off); ngspice 45 with XSPICE and its Icarus co-simulation library; Icarus Verilog; Yosys with read_slang; the IHP SG13G2 PDK under `$PDK_ROOT`; Python 3 with numpy, scipy and pytest. `bash .ci/run` installs what the machine lacks and runs the tests.

## Efficiency meter

weald/meter.py reads the waveform that the conv testbench writes (conv.dat), finds the rising run-clock edges, skips the settling cycles (20 by default, 8 as the sign-off runs it, since conv starts at the rail and releases it after two cycles) and integrates VIN and VOUT energy over the next 100 whole cycles. It prints eff_pct, vout_mean and ripple_mv. Input energy is the VIN pin's alone; the testbench lists the energy of the clock, RUN and VREF sources beside it. A missing, truncated or garbled waveform, too few clock edges, or an energy of the wrong sign makes it exit non-zero.
