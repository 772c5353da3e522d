weald_ring and weald_pump from rest, output held at 0.70 V
.param vin=0.35 ring_cycles=100 vhold=0.70

* input, a cell with 1 nF from 0 V through 10 Ohm
vsrc src 0 pwl(0 0 1u {vin})
rsrc src vin 10
ccell vin 0 1n

* stop held low
vstop stopsrc 0 0
rstop stopsrc stop 1k

xring vin 0 stop phi phib weald_ring
xpump vin out 0 phi phib weald_pump
cphi phi 0 50f
cphib phib 0 50f

* output held, ramped with the input so that the run starts from 0 V everywhere
vamm out hold 0
vhold hold 0 pwl(0 0 1u {vhold})

* window length, read back by the control block
vcycles cycles 0 {ring_cycles}

.save v(vin) v(phi) v(cycles) i(vamm) i(vsrc) v(xpump.a4) v(xpump.b4)

.control
set num_threads=1

* the ring spans 63 kHz to 45 MHz over corners, so the length is set from the
* rises counted in a short first pass and lengthened at most four times
let skip = 6
let trun = 5e-6
let rises = 0
repeat 5
  reset
  let tmax = trun / 20000
  tran $&tmax $&trun
  let need = v(cycles)[0] + skip + 2
  let phi_high = 0.9 * v(vin)[length(v(vin)) - 1]
  let above = v(phi) gt phi_high
  let last = length(above) - 1
  let before = last - 1
  let edges = above[1,$&last] - above[0,$&before]
  let rises = mean(edges gt 0) * last
  if rises ge need
    break
  end
  if rises ge 3
    let trun = trun * min(1.25 * need / rises, 50)
  else
    let trun = 8 * trun
  end
end
print trun rises

* window of ring_cycles full-swing periods after the start-up periods
meas tran vin_run avg v(vin) from=1u to=$&trun
let phi_high = 0.9 * vin_run
let rise_first = skip
let rise_last = skip + v(cycles)[0]
meas tran t_start when v(phi)=$&phi_high rise=1
meas tran t_first when v(phi)=$&phi_high rise=$&rise_first
meas tran t_last when v(phi)=$&phi_high rise=$&rise_last
let ring_khz = v(cycles)[0] / (t_last - t_first) / 1e3
let t_start_us = t_start * 1e6

* currents over the window
meas tran i_out avg i(vamm) from=$&t_first to=$&t_last
meas tran i_in avg i(vsrc) from=$&t_first to=$&t_last
let iout_ua = i_out * 1e6
let iin_ua = -i_in * 1e6

* highest stage node over the whole run
meas tran a4_max max v(xpump.a4)
meas tran b4_max max v(xpump.b4)
let node_max_v = max(a4_max, b4_max)

print ring_khz iout_ua t_start_us iin_ua node_max_v
.endc
.end
