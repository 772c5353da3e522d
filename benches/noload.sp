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

cout vout 0 500p

* VOUT starts under the falling power-good trip, so that the operating point resets the
* controller's flops, and is lifted to just under the rising trip by a source that opens
* at 0.5 us, after which the pump carries it through the trip
vpre pre 0 pwl(0 0.55 0.1u 0.55 0.4u 0.70)
vpre_open pre_ctl 0 pwl(0 1 0.5u 1 0.51u 0)
spre pre vout pre_ctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12

* KLU fails the operating point of the standard cells and then crawls, and a charge
* tolerance of 1e-12 stops them at a clock edge, so this deck keeps the defaults
.options sparse chgtol=1e-14

.include strobe_steps.spice

.tran 10n 40u
.control
set num_threads=1
save v(vin) i(vmeter_in) v(vout) v(xdut.xcore.ta0) v(xdut.xcore.tb0)
run

* a window of whole pulse groups: from the third firing to the thirteenth
let fired = v(xdut.xcore.ta0) + v(xdut.xcore.tb0)
meas tran t_first when fired=0.35 rise=3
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
