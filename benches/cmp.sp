weald_cmp offset search through the feedback divider

.param ramp_on=1 vout_hold=0.75 vout_step=0

* supply
vvdd vdd 0 {vdd}

* divider input, held, ramped up so that FB passes 0.48 to 0.52 V, held, ramped down
* 0.6 mV of VOUT a strobe sets a search step of 0.4 mV at FB, 0.2 mV on the mean of both trips
vvout voutsrc 0 pwl(0 {ramp_on*0.72+(1-ramp_on)*vout_hold}
+ 5u {ramp_on*0.72+(1-ramp_on)*vout_hold}
+ 30u {ramp_on*0.78+(1-ramp_on)*vout_hold}
+ 32.5u {ramp_on*0.78+(1-ramp_on)*vout_hold}
+ 57.5u {ramp_on*0.72+(1-ramp_on)*vout_hold}
+ 60u {ramp_on*0.72+(1-ramp_on)*vout_hold})
* square wave added in the decision-time run, 1.5 mV of VOUT (1 mV at FB) either way
vstep vout voutsrc pulse({-vout_step} {vout_step} 0 2n 2n 248n 500n)
xdiv vout 0 vdd fb weald_fbdiv

* reference
vvref vrefsrc 0 0.5
rvref vrefsrc vref 10k

* strobe from the clock generator, with CLK edges at 125 ns and every 250 ns after
* the generator has its own supply so that the comparator power stays apart
vvddclk vddclk 0 {vdd}
* the flat corners after each edge are breakpoints that hold the time step short while the latch
* resolves, because with the 5 ns maximum step alone it resolved the wrong way on some strobes
vclk clksrc 0 pwl(0 0 124n 0 126n {vdd} 130n {vdd} 133n {vdd} 136n {vdd} 139n {vdd} 142n {vdd}
+ 145n {vdd} 148n {vdd} 151n {vdd} 154n {vdd} 157n {vdd} 160n {vdd} 163n {vdd} 166n {vdd} 169n {vdd}
+ 374n {vdd} 376n 0 380n 0 383n 0 386n 0 389n 0 392n 0 395n 0 398n 0 401n 0 404n 0 407n 0 410n 0
+ 413n 0 416n 0 419n 0 500n 0) r=0
rclk clksrc clk 1k
xclkgen vddclk 0 clk 0 0 0 0 0 0 0 0 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 cc ck weald_clkgen
* the rest of the strobe load, wire and one controller input, and the controller clock
cccw cc 0 35f
cck ck 0 15f

xdut vdd 0 fb vref cc dec weald_cmp

* one standard-cell input and its wire
cdec dec 0 10f

.tran 0.5n 59u 0 5n

.control
set num_threads=1
save vdd vout fb vref cc dec i(vvdd)
run
let half = 0.5*v(vdd)[0]

* trip points, from the strobe that changed DEC
* the pins are averaged over the period before that strobe, because the kickback ripple
* on FB and on the filtered reference is common mode and only their means set the trip
meas tran t_up when v(dec)=$&half fall=1 td=5u
meas tran t_down when v(dec)=$&half rise=1 td=31.25u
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

* time left from DEC settled to the falling edge of CC, where the controller samples it
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran dec_low when v(dec)=$&lo fall=1 td=2.1u
meas tran cc_end_low when v(cc)=$&half fall=1 td=2.1u
meas tran dec_high when v(dec)=$&hi rise=1 td=2.35u
meas tran cc_end_high when v(cc)=$&half fall=1 td=2.35u
let dec_margin_ns = 1e9*min(cc_end_low - dec_low, cc_end_high - dec_high)
print dec_margin_ns
.endc

.end
