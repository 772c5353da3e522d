weald range toggle, RANGE changed in regulation at 0.40 V and 20 uA
.include ../cells/weald.spice
.include ctrl_cosim.spice
.param vin=0.40 load_ua=20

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

* 2:1, then 3:1 from 20 us, then 2:1 again from 40 us, each change mid half-period
vrange range_src 0 pwl(0 0 20.1u 0 20.102u {vdd} 40.1u {vdd} 40.102u 0)
rrange range_src range 1k

xdut vin vout 0 clk run range vref pgood weald_cosim
cradio pgood 0 50f

vmeter_out vout vout_load 0
cout vout_load 0 500p
iload vout_load 0 {load_ua*1u}

* VOUT held for two clock periods
xhold vout_load vout_hold v_op=0.75 v_start=0.75 t_open=1u

.include top_bench.spice

.tran 10n 60u
.control
set num_threads=1
save v(vout) v(range) v(xdut.xctrl.unknown)
run

* a controller output left unknown while PGOOD is high, or a corner where the core's draw was
* not measured, voids the run
meas tran ctrl_unknown max v(xdut.xctrl.unknown) from=10n to=60u
if ctrl_unknown > 0.5
  echo Error: controller output unknown while PGOOD is high, or no measured core draw at this corner
end
meas tran vout_before avg v(vout) from=10u to=20u
meas tran peak_to3 max v(vout) from=20u to=40u
meas tran min_to3 min v(vout) from=20u to=40u
meas tran peak_to2 max v(vout) from=40u to=60u
meas tran min_to2 min v(vout) from=40u to=60u
.endc
.end
