weald noload, input power in regulation with no load and RUN high
.include ../cells/weald.spice
.param vin=0.35 ratio=3

* photovoltaic cell
vcell cell 0 {vin}
rcell cell vin_cell 10
ccell vin_cell 0 1n
vmeter_in vin_cell vin 0

* radio side
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
vrun run_src 0 {vdd}
rrun run_src run 1k
vref vref_src 0 0.5
rref vref_src vref 10k

rstrap_hi vout range {ratio > 2.5 ? 1 : 1e12}
rstrap_lo range 0 {ratio > 2.5 ? 1e12 : 1}

* controller on transistors
xdut vin vout 0 clk run range vref pgood weald
cradio pgood 0 50f

cout vout 0 500p

* VOUT starts under the falling power-good trip, so that the operating point resets the
* controller's flops, and the source lifts it through the rising trip to the rail before it
* opens, so that PGOOD releases the controller as it would at the end of a cold start
xhold vout vout_hold v_op=0.55 v_start=0.74 t_lift=0.4u t_open=0.5u

* a charge tolerance of 1e-12 stops the standard cells at a clock edge, and with KLU the
* run stopped at the input node 2.2 us in, so this deck keeps the Sparse solver
.options sparse chgtol=1e-14

.include top_bench.spice

* at tt the fifth firing comes at 21.8 us, once VOUT has sunk to where the loop fires, and the
* thirteenth at 30.8 us; the run ends at 50 us
.tran 10n 50u
.control
set num_threads=1
save v(vin) i(vmeter_in) v(vout) v(xdut.xcore.ta0) v(xdut.xcore.tb0)
run

* a window of whole pulse groups, from the fifth firing to the thirteenth, after the
* packets that follow PGOOD and the overshoot they leave
let fired = v(xdut.xcore.ta0) + v(xdut.xcore.tb0)
meas tran t_first when fired=0.35 rise=5
meas tran t_last when fired=0.35 rise=13
let p_in = v(vin)*i(vmeter_in)
meas tran e_in integ p_in from=$&t_first to=$&t_last
meas tran vout_first find v(vout) at=$&t_first
meas tran vout_last find v(vout) at=$&t_last
let pin_uw = e_in/(t_last - t_first)*1e6
let window_us = (t_last - t_first)*1e6
print pin_uw window_us
.endc
.end
