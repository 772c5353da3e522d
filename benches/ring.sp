weald_ring alone, phases loaded by the pump estimate
.param tstop_ring=25u

* input, a cell with 1 nF from 0 V through 10 Ohm
vsrc src 0 pwl(0 0 1u {vin})
rsrc src vin 10
ccell vin 0 1n

* stop, raised once enough periods have run
vstop stopsrc 0 pwl(0 0 {tstop_ring} 0 {tstop_ring+2n} {vdd})
rstop stopsrc stop 1k

xdut vin 0 stop phi phib weald_ring

* pump estimate, 50 pF of mim plate and 1 pF of switch gates on each phase
xcphi phi 0 cap_cmim w=182.6u l=182.6u
xcphib phib 0 cap_cmim w=182.6u l=182.6u
cgphi phi 0 1p
cgphib phib 0 1p

.save v(vin) v(phi) v(phib) i(vsrc)

.control
set num_threads=1

* the ring frequency spans three decades over corners, so the run is lengthened
* fourfold until 26 full PHI periods fit before STOP
let trun = 25e-6
repeat 4
  alterparam tstop_ring = $&trun
  reset
  let tend = 1.25 * trun
  let tmax = tend / 10000
  tran $&tmax $&tend
  let phi_high = 0.9 * mean(v(vin))
  let above = (v(phi) gt phi_high) * (time lt trun)
  let last = length(above) - 1
  let before = last - 1
  let edges = above[1,$&last] - above[0,$&before]
  let rises = mean(edges gt 0) * last
  if rises ge 26
    break
  end
  let trun = 4 * trun
end
print trun rises

* thresholds from the input the ring sees
meas tran vin_run avg v(vin) from=2u to=$&trun
let phi_high = 0.9 * vin_run
let phi_low = 0.1 * vin_run

* start-up, then 20 counted full-swing periods
meas tran t_start when v(phi)=$&phi_high rise=1
meas tran t_first when v(phi)=$&phi_high rise=4
meas tran t_last when v(phi)=$&phi_high rise=24
meas tran t_low_first when v(phi)=$&phi_low fall=4
meas tran t_low_last when v(phi)=$&phi_low fall=24
let ring_khz = 20 / (t_last - t_first) / 1e3
let fc_us = ring_khz * 1e3 * 12.5e-12 * 1e6
let t_start_us = t_start * 1e6
print ring_khz fc_us t_start_us

meas tran phi_max max v(phi) from=$&t_first to=$&t_last
meas tran phi_min min v(phi) from=$&t_first to=$&t_last
let phi_swing_v = phi_max - phi_min
print phi_swing_v

* input current, running and stopped
meas tran i_run avg i(vsrc) from=$&t_first to=$&t_last
let i_vin_run_ua = -i_run * 1e6
let stop_from = 1.15 * trun
meas tran i_stop avg i(vsrc) from=$&stop_from to=$&tend
let i_vin_stop_na = -i_stop * 1e9
print i_vin_run_ua i_vin_stop_na

meas tran phi_stop_v find v(phi) at=$&tend
meas tran phib_stop_v find v(phib) at=$&tend
meas tran vin_max max v(vin)
.endc
.end
