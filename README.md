# WEALD

WEALD is a dual-range step-up harvester interface for a quartz-free sensor radio, in transistor-level IP on IHP SG13G2. It takes an on-chip photovoltaic cell at 0.30 to 0.60 V and delivers a regulated 0.75 V rail at up to 20 uA. The main stage is a series-parallel switched-capacitor converter that multiplies by 3 (RANGE high, 0.30 to 0.40 V) or by 2 (RANGE low, 0.40 to 0.60 V). It is split into sixteen unit slices in two interleaved banks of groups of 1, 1, 2 and 4 units. The output is compared on both edges of the 2 MHz run clock, and each decision fires between one and eight units of the next bank, as set by a gear that follows the load. A subthreshold ring and a four-stage charge pump start the rail from 0 V, and a power-good detector hands it to the radio.

Every analog block is a hand-written transistor circuit on the kit's devices. The controller is synthesisable SystemVerilog, synthesised to the kit's standard cells and simulated as their transistors in its own testbench and in noload. In the other whole-circuit testbenches its RTL is co-simulated, with every output driving the analog blocks through a kit buffer on VOUT. The circuit is signed off at the typical corner only; corners, mismatch beyond the locked rows, layout and the model come next.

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

Every figure below is from the schematic with estimated wire loads. The rows of the specification are judged by `signoff run signoff/weald.toml`, whose last line is the verdict: only SIGNOFF PASS is signed off. The figures of the first table come from that run, made by `bash .ci/run` on a fresh clone of this work, which ended SIGNOFF OPEN (5 of 24 rows met, every other on the pending list) in 20 minutes on 8 cores and 154 CPU minutes. The Run column names the bench and the corners whose runs gave them; the same figures came from `signoff sim signoff/weald.toml BENCH --corner CORNER` while the blocks were designed.

| Row | Limit | Figure | Run |
|---|---|---|---|
| pump_0v35 | at least 0.3 uA | 2.28 uA at tt, 0.303 uA at slow_cold, 9.35 uA at fast_hot | pump, each corner |
| ring_start | above 0 kHz | 2468 kHz at tt, 289 kHz at slow_cold, 10.5 MHz at fast_hot | pump, each corner |
| pump_0v30_stretch | above 0 uA | 0.50 uA at tt, 0.047 uA at slow_cold, 3.32 uA at fast_hot | pump, each corner |
| start_mismatch_ring | above 0 kHz, 30 samples | 245 to 466 kHz | pump, slow_cold, 30 samples |
| start_mismatch_pump | above 0 uA, 30 samples | 0.037 to 0.190 uA | pump, slow_cold, 30 samples |
| cmp_offset | within 12 mV at 3 sigma | -9.07 to 8.98 mV at tt, -8.56 to 8.33 mV at slow_cold, -11.92 to 11.92 mV at fast_hot | cmp, each corner, 30 samples |
| darkstart_device_voltage (own row) | at most 1.5 V | 1.503 V, not met | darkstart, fast_hot |
| output mean, ripple, efficiency, no-load power, handoff, chain_from_dead | as locked | not measured: the whole-circuit runs time out | conv, noload, handoff, chain |
| model and controller rows | as locked | not built | |

Block testbenches with no locked row, from `signoff sim signoff/weald.toml BENCH --corner tt` unless another corner is named:

| Block | Figure | Run |
|---|---|---|
| weald_slice | 4.79 kOhm for 16 units and 64% per firing (3:1, 0.32 V); 2.46 kOhm and 76% (2:1, 0.42 V); 6.74 and 2.74 kOhm at slow_cold | slice |
| weald_ring | 2433 kHz at 0.35 V, 3.61 uS of frequency times stage capacitance at slow_cold and 0.35 V | ring |
| weald_pgood | PGOOD 0.715 V rising, 0.577 V falling, OV 0.987 V, 54 nA at 0.75 V | pgood |
| weald_clkgen | strobe 133 ns after each edge, 83 ns wide, 0.83 uW | clkgen |
| weald_fbdiv | FB within 0.6 mV of its final value 50 ns after a step | fbdiv |
| weald_ctrl | gear and bank sequence as designed, 0.92 uW at 4 MHz strobes | ctrl |

The open items, with their figures and reasons, are listed in signoff/pending, which CI prints. Design failures met on the way and their fixes are in doc/notes/, and the design review is in doc/design_review.rst.

## Use

```
make setup && make conv
make test
```

The first command installs the meter's Python packages and runs one typical conv point (3:1, 0.32 V, 20 uA). In this first cut it stops at its two-minute limit, because a whole-circuit run on transistors takes hours. The second runs the meter's tests with pytest and then `signoff run signoff/weald.toml`. One bench at one corner is run by `make bench BENCH=pump CORNER=slow_cold`, with `AT=vin=0.40` to set a parameter.

Required tools: `signoff`, the project's sign-off command, whose last line decides (only SIGNOFF PASS is signed off); ngspice 45; Yosys with read_slang; the IHP SG13G2 PDK under `$PDK_ROOT`; Python 3 with numpy, scipy and pytest. `bash .ci/run` installs what the machine lacks and runs the tests.

## Efficiency meter

weald/meter.py reads the waveform that the conv testbench writes (conv.dat), finds the rising run-clock edges, skips 20 cycles and integrates VIN and VOUT energy over the next 100 whole cycles. It prints eff_pct, vout_mean and ripple_mv. Input energy is the VIN pin's alone; the testbench lists the energy of the clock, RUN and VREF sources beside it. A missing, truncated or garbled waveform, too few clock edges, or an energy of the wrong sign makes it exit non-zero.
