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

xdut vin vout 0 clk run range vref pgood weald

cout vout 0 500p
cpgood pgood 0 50f

.ic v(vout)=0.75 v(pgood)=0.75
.tran 1n 60u
.control
set num_threads=1
save v(vin) i(vmeter_in) v(vout) v(xdut.ta0) v(xdut.tb0)
run

* a window of whole pulse groups: from the fifth firing to the twenty-fifth
let fired = v(xdut.ta0) + v(xdut.tb0)
meas tran t_first when fired=0.35 rise=5
meas tran t_last when fired=0.35 rise=25
let p_in = v(vin)*i(vmeter_in)
meas tran e_in integ p_in from=$&t_first to=$&t_last
meas tran vout_first find v(vout) at=$&t_first
meas tran vout_last find v(vout) at=$&t_last
let pin_uw = e_in/(t_last - t_first)*1e6
let window_us = (t_last - t_first)*1e6
print pin_uw window_us
.endc
.end
