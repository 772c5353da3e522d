weald clk_loss, CLK stops for 200 us with RUN high
.include ../cells/weald.spice
.include ctrl_cosim.spice
.param vin=0.35 ratio=3 load_ua=1
.param vstart=0.75
.param t_stop=5u t_back=205u

* photovoltaic cell
vcell cell 0 {vin}
rcell cell vin_cell 10
ccell vin_cell 0 1n
vmeter_in vin_cell vin 0

* radio side, CLK held low from t_stop to t_back
vclk clk_free 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
vgate clk_gate 0 pwl(0 1 {t_stop} 1 {t_stop+1n} 0 {t_back} 0 {t_back+1n} 1)
bclk clk_src 0 v=v(clk_free)*v(clk_gate)
rclk clk_src clk 1k
vrun run_src 0 {vdd}
rrun run_src run 1k
vref vref_src 0 0.5
rref vref_src vref 10k

rstrap_hi vout range {ratio > 2.5 ? 1 : 1e12}
rstrap_lo range 0 {ratio > 2.5 ? 1e12 : 1}

xdut vin vout 0 clk run range vref pgood weald_cosim
cradio pgood 0 50f

* load, dropped by the radio while PGOOD is low
vmeter_out vout vout_load 0
cout vout_load 0 500p
bload vout_load 0 i={load_ua*1u}*0.5*(1+tanh((v(pgood)-0.35)/0.01))

* VOUT held for two clock periods
xhold vout_load vout_hold v_op={vstart} v_start={vstart} t_open=1u

.include top_bench.spice

.tran 10n 260u
.control
set num_threads=1
save v(vout) v(pgood) v(clk) v(xdut.stop) v(xdut.xctrl.unknown)
run

* a controller output left unknown while PGOOD is high, or a corner where the core's draw was
* not measured, voids the run
meas tran ctrl_unknown max v(xdut.xctrl.unknown) from=10n to=260u
if ctrl_unknown > 0.5
  echo Error: controller output unknown while PGOOD is high, or no measured core draw at this corner
end
* PGOOD falls once VOUT reaches the falling trip, and the pump lifts it back
meas tran vout_min min v(vout) from=5u to=260u
meas tran t_pgood_fall when v(pgood)=0.35 fall=1
meas tran t_pgood_back when v(pgood)=0.35 rise=1 td=5u
meas tran vout_mean_after avg v(vout) from=230u to=260u
let t_fall_us = (t_pgood_fall - 5u)*1e6
let t_back_us = (t_pgood_back - t_pgood_fall)*1e6
print t_fall_us t_back_us
.endc
.end
