weald conv, whole circuit in regulation with RUN high
.include ../cells/weald.spice
.include ctrl_cosim.spice
.param vin=0.35 ratio=3 load_ua=20
* VOUT is held at the start level for two clock periods. At 1 uA the hold sits above the
* regulation level, so the decisions under it are skips and the gear falls as it would at that
* load; held at 0.75 V, the loop fired into the hold and its first packet took VOUT to 0.828 V
* at fast_hot, 2:1, 0.60 V, whose decay filled the window (design review W19). The meter's
* window starts after the first fire once the hold opens, where the first skip run ends, and
* 1 uA runs are longer by the length of that skip run.
.param vstart={load_ua < 5 ? 0.765 : 0.75}
.param tstop={load_ua < 5 ? 66.2u : 54.2u}
* run_level=0 holds RUN low, so cold start stays armed
.param run_level=1

* photovoltaic cell
vcell cell 0 {vin}
rcell cell vin_cell 10
ccell vin_cell 0 1n
vmeter_in vin_cell vin 0

* radio side
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 1k
vrun run_src 0 {vdd*run_level}
rrun run_src run 1k
vref vref_src 0 0.5
rref vref_src vref 10k

* strap, tied to VOUT for 3:1 and to VSS for 2:1
rstrap_hi vout range {ratio > 2.5 ? 1 : 1e12}
rstrap_lo range 0 {ratio > 2.5 ? 1e12 : 1}

xdut vin vout 0 clk run range vref pgood weald_cosim
cradio pgood 0 50f

* load
* The meter is in series with the load alone, so the energy stored in the output
* capacitor between the ends of the window does not count as delivered.
cout vout 0 500p
vmeter_out vout vout_load 0
iload vout_load 0 {load_ua*1u}

* VOUT held for two clock periods
xhold vout vout_hold v_op={vstart} v_start={vstart} t_open=1u

.include top_bench.spice

.tran 10n {tstop}
.control
set num_threads=1
save v(clk) v(vin) i(vmeter_in) v(vout) i(vmeter_out) v(pgood) i(vclk) i(vrun) i(vref) v(clk_src) v(run_src) v(xdut.xctrl.unknown)
save i(v.xdut.xctrl.xmodel.xdraw.vdraw)
save v(xdut.xcore.ta0) v(xdut.xcore.ta1) v(xdut.xcore.ta2) v(xdut.xcore.ta3)
save v(xdut.xcore.tb0) v(xdut.xcore.tb1) v(xdut.xcore.tb2) v(xdut.xcore.tb3)
run

* a controller output left unknown while PGOOD is high, or a corner where the core's draw was
* not measured, voids the run
meas tran ctrl_unknown max v(xdut.xctrl.unknown) from=10n
if ctrl_unknown > 0.5
  echo Error: controller output unknown while PGOOD is high, or no measured core draw at this corner
end
* 16 digits, since the steps that ngspice takes after a failed one can be a femtosecond long
set numdgt=15
set wr_singlescale
set wr_vecnames
* the sum of the group lines, for the end of the first skip run
let fired_a = v(xdut.xcore.ta0) + v(xdut.xcore.ta1) + v(xdut.xcore.ta2) + v(xdut.xcore.ta3)
let fired = fired_a + v(xdut.xcore.tb0) + v(xdut.xcore.tb1) + v(xdut.xcore.tb2) + v(xdut.xcore.tb3)
wrdata conv.dat v(clk) v(vin) i(vmeter_in) v(vout) i(vmeter_out) fired

* energy of the other sources over the measured cycles
let p_clk = -v(clk_src)*i(vclk)
let p_run = -v(run_src)*i(vrun)
let p_vref = -0.5*i(vref)
meas tran e_clk integ p_clk from=4u to=54u
meas tran e_run integ p_run from=4u to=54u
meas tran e_vref integ p_vref from=4u to=54u
* the controller core's draw from VOUT
let p_ctrl = v(vout)*i(v.xdut.xctrl.xmodel.xdraw.vdraw)
meas tran e_ctrl integ p_ctrl from=4u to=54u
let ctrl_uw = e_ctrl/50e-6*1e6
print ctrl_uw
meas tran vout_min min v(vout) from=4u to=54u
meas tran vout_max max v(vout) from=4u to=54u
let e_clk_pj = e_clk*1e12
let e_run_pj = e_run*1e12
let e_vref_pj = e_vref*1e12
print e_clk_pj e_run_pj e_vref_pj
.endc
.end
