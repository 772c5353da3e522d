weald chain, start from a dead output to regulation under load
.include ../cells/weald.spice
.include ctrl_cosim.spice
.param vin=0.35 ratio=3 load_ua=20

* photovoltaic cell, light from 0 V
vcell cell 0 pwl(0 0 1u {vin})
rcell cell vin_cell 10
ccell vin_cell 0 1n
vmeter_in vin_cell vin 0

* radio: CLK from 5 us after PGOOD, RUN about 10 us after PGOOD
vclk clk_free 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rboot pgood boot 1meg
cboot boot 0 7.5p
bclk clk_src 0 v=v(clk_free)*0.5*(1+tanh((v(boot)-0.35)/0.002))
rclk clk_src clk 1k
rrunboot pgood runboot 1meg
crunboot runboot 0 15p
brun run_src 0 v={vdd}*0.5*(1+tanh((v(runboot)-0.35)/0.002))
rrun run_src run 1k
vref vref_src 0 0.5
rref vref_src vref 10k

rstrap_hi vout range {ratio > 2.5 ? 1 : 1e12}
rstrap_lo range 0 {ratio > 2.5 ? 1e12 : 1}

xdut vin vout 0 clk run range vref pgood weald_cosim
cradio pgood 0 50f

* load: held off until PGOOD, 1 uA until RUN, then the full load
vmeter_out vout vout_load 0
cout vout_load 0 200p
bload vout_load 0 i=0.5*(1+tanh((v(pgood)-0.35)/0.01))*(1u + ({load_ua}-1)*1u*v(run)/{vdd})

.include top_bench.spice

.tran 10n 140u
.control
set num_threads=1
save v(vout) v(pgood) v(run) v(clk) v(xdut.stop) v(xdut.xctrl.unknown)
run

* a controller output left unknown while PGOOD is high, or a corner where the core's draw was
* not measured, voids the run
meas tran ctrl_unknown max v(xdut.xctrl.unknown) from=10n to=140u
if ctrl_unknown > 0.5
  echo Error: controller output unknown while PGOOD is high, or no measured core draw at this corner
end
meas tran t_pgood when v(pgood)=0.35 rise=1
meas tran t_run when v(run)=0.35 rise=1
let t_from = t_run + 5u
let t_to = t_run + 55u
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_to
meas tran ripple_v pp v(vout) from=$&t_from to=$&t_to
let ripple_mv = ripple_v*1e3
meas tran vout_min min v(vout) from=$&t_pgood to=$&t_to
meas tran vout_peak max v(vout)
meas tran pgood_min min v(pgood) from=$&t_pgood to=$&t_to

* lowest PGOOD from just after its first rise, as a share of VOUT at that time
let t_hold = t_pgood + 10n
let pgood_share = v(pgood)/v(vout)
meas tran pgood_hold min pgood_share from=$&t_hold to=$&t_to
let t_pgood_us = t_pgood*1e6
let t_run_us = t_run*1e6
print t_pgood_us t_run_us ripple_mv
.endc
.end
