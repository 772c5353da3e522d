weald_pgood trips, static current and ov delay

* rail: up at about 2.4 mV/us with holds at 0.60 V, the corner's rail and 1.2 V, down at the same rate,
* then a rise at 0.6 V/us as in a dark start
vsrc src 0 pwl(0 0 250u 0.6 270u 0.6 332.5u {vdd} 352.5u {vdd} 540u 1.2 560u 1.2 1060u 0 1080u 0 1082u 1.2 1090u 1.2)
rsrc src vout 1k

xdut vout 0 pgood ov weald_pgood

* loads: divider enable, controller reset and gates, radio wire; one gate input on OV
cpgood pgood 0 85f
cov ov 0 5f

* KLU keeps its pivot order from step to step, and at fast_hot the run stopped at the OV fall with a
* time step too small at node vout whatever the charge tolerance or gmin; the Sparse solver runs it
.options sparse

.tran 5n 1090u 0 100n
.save v(vout) v(pgood) v(ov) i(vsrc)

.control
set num_threads=1
run

* trips at half the rail
let pg_half = v(pgood) - 0.5*v(vout)
let ov_half = v(ov) - 0.5*v(vout)
meas tran t_pg_rise when pg_half=0 rise=1 td=50u
meas tran t_pg_fall when pg_half=0 fall=1 td=560u
meas tran t_ov_rise when ov_half=0 rise=1 td=270u
meas tran t_ov_fall when ov_half=0 fall=1 td=560u
meas tran pg_rise_v find v(vout) at=$&t_pg_rise
meas tran pg_fall_v find v(vout) at=$&t_pg_fall
meas tran ov_rise_v find v(vout) at=$&t_ov_rise
meas tran ov_fall_v find v(vout) at=$&t_ov_fall
let hyst_mv = (pg_rise_v - pg_fall_v)*1e3
let ov_hyst_mv = (ov_rise_v - ov_fall_v)*1e3
print hyst_mv ov_hyst_mv

* no glitch while the rail is low
meas tran pg_low_max_v max v(pgood) from=0 to=208u
meas tran ov_low_max_v max v(ov) from=0 to=208u

* supply current at the end of each hold
meas tran i_start avg i(vsrc) from=260u to=270u
meas tran i_run avg i(vsrc) from=342.5u to=352.5u
meas tran i_high avg i(vsrc) from=550u to=560u
let i_start_na = -i_start*1e9
let i_vout_na = -i_run*1e9
let i_high_na = -i_high*1e9
print i_start_na i_vout_na i_high_na

* glitch while the fast rise is below 0.5 V
meas tran pg_fast_max_v max v(pgood) from=1080u to=1080.8u
meas tran ov_fast_max_v max v(ov) from=1080u to=1080.8u

* ov delay on the fast rise, from the rail crossing the static trip
meas tran t_fast_cross when v(vout)=$&ov_rise_v rise=1 td=1080u
meas tran t_fast_ov when ov_half=0 rise=1 td=$&t_fast_cross
meas tran ov_fast_v find v(vout) at=$&t_fast_ov
let ov_delay_ns = (t_fast_ov - t_fast_cross)*1e9
print ov_delay_ns
.endc
.end
