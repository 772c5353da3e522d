weald_cmp offset search through the feedback divider

.param ramp_on=1 vout_hold=0.75 vout_step=0

* supply
vvdd vdd 0 {vdd}

* divider input, held, ramped up so that FB passes 0.48 to 0.52 V, held, ramped down
* 0.3 mV of VOUT a strobe sets a search step of 0.2 mV at FB
vvout voutsrc 0 pwl(0 {ramp_on*0.72+(1-ramp_on)*vout_hold}
+ 5u {ramp_on*0.72+(1-ramp_on)*vout_hold}
+ 55u {ramp_on*0.78+(1-ramp_on)*vout_hold}
+ 60u {ramp_on*0.78+(1-ramp_on)*vout_hold}
+ 110u {ramp_on*0.72+(1-ramp_on)*vout_hold}
+ 115u {ramp_on*0.72+(1-ramp_on)*vout_hold})
* square wave added in the decision-time run, 1.5 mV of VOUT (1 mV at FB) either way
vstep vout voutsrc pulse({-vout_step} {vout_step} 0 2n 2n 248n 500n)
xdiv vout 0 vdd fb weald_fbdiv

* reference
vvref vrefsrc 0 0.5
rvref vrefsrc vref 10k

* strobe, 80 ns high, 125 ns after each edge of the 2 MHz clock
vcc ccsrc 0 pulse(0 {vdd} 125n 2n 2n 78n 250n)
rcc ccsrc cc 1k

xdut vdd 0 fb vref cc dec weald_cmp

* one standard-cell input and its wire
cdec dec 0 10f

.tran 0.5n 112u 0 5n

.control
set num_threads=1
save vdd vout fb vref cc dec i(vvdd)
run
let half = 0.5*v(vdd)[0]

* trip points, from the strobe that changed DEC
* the pins are averaged over the period before that strobe, because the kickback ripple
* on FB and on the filtered reference is common mode and only their means set the trip
meas tran t_up when v(dec)=$&half fall=1 td=5u
meas tran t_down when v(dec)=$&half rise=1 td=57.5u
let strobe_up = 125n + 250n*floor((t_up - 125n)/250n)
let strobe_down = 125n + 250n*floor((t_down - 125n)/250n)
let before_up = strobe_up - 250n
let before_down = strobe_down - 250n
meas tran fb_up avg v(fb) from=$&before_up to=$&strobe_up
meas tran vref_up avg v(vref) from=$&before_up to=$&strobe_up
meas tran fb_down avg v(fb) from=$&before_down to=$&strobe_down
meas tran vref_down avg v(vref) from=$&before_down to=$&strobe_down
let trip_up = fb_up - vref_up
let trip_down = fb_down - vref_down
let offset_mv = 500*(trip_up + trip_down)
let hyst_mv = 1000*(trip_up - trip_down)
print offset_mv hyst_mv

* divider input at the mean trip, for the decision-time run
meas tran vout_up find v(vout) at=$&strobe_up
meas tran vout_down find v(vout) at=$&strobe_down
let vout_trip = 0.5*(vout_up + vout_down)

* power with DEC still, over 16 strobes before the search
meas tran idd_hold avg i(vvdd) from=1u to=5u
let pwr_hold_uw = -1e6*idd_hold*v(vdd)[0]
print pwr_hold_uw

* decision time, with FB 1 mV either side of the mean trip so that DEC flips on every strobe
* FB follows the steps through the divider capacitors while its mean stays at the trip
alterparam ramp_on = 0
alterparam vout_hold = $&vout_trip
alterparam vout_step = 1.5m
reset
tran 0.5n 3u 0 2n
let half = 0.5*v(vdd)[0]
meas tran t_fall trig v(cc) val=$&half rise=9 targ v(dec) val=$&half fall=1 td=2.1u
meas tran t_rise trig v(cc) val=$&half rise=10 targ v(dec) val=$&half rise=1 td=2.35u
meas tran idd_flip avg i(vvdd) from=1u to=3u
let t_decide_ns = 1e9*max(t_rise, t_fall)
let pwr_uw = -1e6*idd_flip*v(vdd)[0]
print t_decide_ns pwr_uw
.endc

.end
