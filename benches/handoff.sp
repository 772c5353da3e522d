weald handoff, cold start hands the rail to the main stage
.include ../cells/weald.spice
.include ctrl_cosim.spice
.param vin=0.35 ratio=3 load_ua=20
* under the rising power-good trip at every corner (0.688 V at slow_cold, 0.717 V at tt and 0.719 V at fast_hot)
.param vstart=0.68
* radio_boot=1 powers the radio from PGOOD: VREF about 2 us and CLK about 5 us after it
.param radio_boot=0

* photovoltaic cell
vcell cell 0 {vin}
rcell cell vin_cell 10
ccell vin_cell 0 1n
vmeter_in vin_cell vin 0

* radio
* load released by PGOOD, RUN about 5 us after PGOOD
rrefboot pgood refboot 1meg
crefboot refboot 0 3p
rclkboot pgood clkboot 1meg
cclkboot clkboot 0 7.5p
rrunboot pgood runboot 1meg
crunboot runboot 0 7.5p
vclk clk_free 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
bclk clk_src 0 v=v(clk_free)*({radio_boot} > 0.5 ? 0.5*(1+tanh((v(clkboot)-0.35)/0.002)) : 1)
rclk clk_src clk 1k
brun run_src 0 v={vdd}*0.5*(1+tanh((v(runboot)-0.35)/0.002))
rrun run_src run 1k
bref vref_src 0 v=0.5*({radio_boot} > 0.5 ? 0.5*(1+tanh((v(refboot)-0.35)/0.002)) : 1)
rref vref_src vref 10k

* strap tied from 0 V, so valid before PGOOD
rstrap_hi vout range {ratio > 2.5 ? 1 : 1e12}
rstrap_lo range 0 {ratio > 2.5 ? 1e12 : 1}

xdut vin vout 0 clk run range vref pgood weald_cosim
cradio pgood 0 50f

* load, 200 pF for cold start
vmeter_out vout vout_load 0
cout vout_load 0 200p
* a radio that boots from PGOOD draws its load only once its clock runs
bload vout_load 0 i={load_ua*1u}*0.5*(1+tanh((({radio_boot} > 0.5 ? v(clkboot) : v(pgood))-0.35)/0.01))

* The operating point is taken at 0.30 V, under every trip, because at the start level the
* power-good and OV stages have two solutions and the operating point can pick OV high. The
* source then lifts VOUT to its start at 0.1 V/us, as fast as the pump lifts 200 pF at full
* light, and opens at 4.1 us. A lift in 0.2 us took PGOOD high for 0.23 us on the way.
xhold vout_load vout_hold v_op=0.30 v_start={vstart} t_lift=4u t_open=4.1u

.include top_bench.spice

.tran 10n 72u
.control
set num_threads=1
save v(vout) v(pgood) v(run) v(clk) v(vref) v(xdut.stop) v(xdut.xctrl.unknown)
run

* a controller output left unknown while PGOOD is high, or a corner where the core's draw was
* not measured, voids the run
meas tran ctrl_unknown max v(xdut.xctrl.unknown) from=10n to=72u
if ctrl_unknown > 0.5
  echo Error: controller output unknown while PGOOD is high, or no measured core draw at this corner
end
meas tran t_pgood when v(pgood)=0.35 rise=1
* The window starts 5 us after RUN. If RUN never rises, because PGOOD fell before the radio's
* filter reached its threshold, it starts where RUN would have risen, so that a rail that
* collapsed after the handoff gives its figure instead of none.
meas tran run_max max v(run)
if run_max > 0.35
  meas tran t_run when v(run)=0.35 rise=1
  let t_run_us = t_run*1e6
  print t_run_us
else
  echo "handoff: RUN never rose; the window starts 10 us after PGOOD"
  let t_run = t_pgood + 5u
end
let t_from = t_run + 5u
let t_to = t_run + 55u
meas tran vout_mean avg v(vout) from=$&t_from to=$&t_to
meas tran ripple_v pp v(vout) from=$&t_from to=$&t_to
meas tran vout_min min v(vout) from=$&t_pgood to=$&t_to
meas tran vout_peak max v(vout) from=$&t_pgood to=$&t_to
meas tran pgood_min min v(pgood) from=$&t_pgood to=$&t_to

* lowest PGOOD from just after its first rise, as a share of VOUT at that time
let t_hold = t_pgood + 10n
let pgood_share = v(pgood)/v(vout)
meas tran pgood_hold min pgood_share from=$&t_hold to=$&t_to
meas tran t_stop when v(xdut.stop)=0.35 rise=1
let t_pgood_us = t_pgood*1e6
let t_stop_us = t_stop*1e6
let ripple_mv = ripple_v*1e3
print t_pgood_us t_stop_us ripple_mv
.endc
.end
