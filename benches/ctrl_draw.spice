* weald_ctrl_draw
* Written by scripts/ctrl_draw.py (make ctrl-draw) from the ctrl testbench on transistors.
* The controller's supply current as the co-simulated model's events ask for it: a
* conductance for leakage, and per strobe, per changed gear bit and per changed port bit
* the capacitance whose charge at VDD the synthesised netlist took. A corner that is not in
* the table raises NODRAW, which the testbenches treat as a failed run.
.subckt weald_ctrl_draw VDD VSS WINDOW GEAR0 GEAR1 PORT0 PORT1 PORT2 PORT3 NODRAW
.param event_time=2e-08
bgear gear VSS v=v(GEAR0) + 2*v(GEAR1)
bport port VSS v=v(PORT0) + 2*v(PORT1) + 4*v(PORT2) + 8*v(PORT3)
* tt
.param tt_match={abs(sg13g2_lv_nmos_ctl - 1.208) < 0.01}
.param tt_leak=4.4610e-09 tt_strobe=2.5410e-14 tt_gear=3.8297e-14 tt_port=5.6035e-14
* slow_cold
.param slow_cold_match={abs(sg13g2_lv_nmos_ctl - 0.4939) < 0.01}
.param slow_cold_leak=1.9771e-10 slow_cold_strobe=2.4419e-14 slow_cold_gear=3.6904e-14 slow_cold_port=5.3718e-14
* fast_hot
.param fast_hot_match={abs(sg13g2_lv_nmos_ctl - 1.431) < 0.01}
.param fast_hot_leak=1.9861e-07 fast_hot_strobe=2.9830e-14 fast_hot_gear=3.9608e-14 fast_hot_port=5.8129e-14
vdraw VDD supply 0
* The draw is zero at the operating point and comes in from 10 to 14 ns, before the first
* strobe can end, so that the operating point is the circuit's alone: with the leakage in it,
* conv at slow_cold, 3:1, 0.30 V found no operating point (doc/notes/top-operating-point-draw.md).
vdraw_on draw_on VSS pwl(0 0 10n 0 14n 1)
bdraw supply VSS i=v(draw_on)*v(supply)*(
+ (tt_match && abs(temper - 27) < 0.5) ? tt_leak + (tt_strobe + tt_gear*v(gear) + tt_port*v(port))*v(WINDOW)/event_time :
+ (slow_cold_match && abs(temper - 0) < 0.5) ? slow_cold_leak + (slow_cold_strobe + slow_cold_gear*v(gear) + slow_cold_port*v(port))*v(WINDOW)/event_time :
+ (fast_hot_match && abs(temper - 70) < 0.5) ? fast_hot_leak + (fast_hot_strobe + fast_hot_gear*v(gear) + fast_hot_port*v(port))*v(WINDOW)/event_time :
+ 0
+ )
bknown known VSS v=((tt_match && abs(temper - 27) < 0.5) || (slow_cold_match && abs(temper - 0) < 0.5) || (fast_hot_match && abs(temper - 70) < 0.5)) ? 1 : 0
bnodraw VSS NODRAW i=v(known) > 0.5 ? 0 : 2u
.ends weald_ctrl_draw
