weald_cmp offset search through the feedback divider

.param ramp_on=1 vout_hold=0.75 vout_step=0
* decide=1 adds the decision-time run (make cmp-decide); the offset row runs without it, since
* its 90 samples in CI would spend a third of their time on figures that no row judges
.param decide=0
.csparam decide={decide}

* supply
vvdd vdd 0 {vdd}

* divider input, held, ramped up so that FB passes 0.486 to 0.514 V, held, ramped down
* 1.8 mV of VOUT a strobe sets a search step of 1.2 mV at FB, and the mean of both trips
* then carries 0.25 mV rms of quantization
vvout voutsrc 0 pwl(0 {ramp_on*0.729+(1-ramp_on)*vout_hold}
+ 1.5u {ramp_on*0.729+(1-ramp_on)*vout_hold}
+ 7.333u {ramp_on*0.771+(1-ramp_on)*vout_hold}
+ 7.833u {ramp_on*0.771+(1-ramp_on)*vout_hold}
+ 13.667u {ramp_on*0.729+(1-ramp_on)*vout_hold}
+ 14u {ramp_on*0.729+(1-ramp_on)*vout_hold})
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

* the configuration's charge tolerance of 1e-12 leaves the femtofarad nodes without truncation
* control, and one fast_hot sample in ten stopped with a time step too small at xdiv.enb
.options chgtol=1e-14
.tran 0.5n 13.9u 0 5n

.control
set num_threads=1
save vdd vout fb vref clk cc dec i(vvdd)
run
let half = 0.5*v(vdd)[0]

* trip points, from the strobe that changed DEC
* the pins are averaged over the period before that strobe, because the kickback ripple
* on FB and on the filtered reference is common mode and only their means set the trip
meas tran t_up when v(dec)=$&half fall=1 td=1.5u
meas tran t_down when v(dec)=$&half rise=1 td=7.6u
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

* power with DEC still, over the 4 strobes before the search
meas tran idd_hold avg i(vvdd) from=0.5u to=1.5u
let pwr_hold_uw = -1e6*idd_hold*v(vdd)[0]
print pwr_hold_uw

if decide > 0.5
* decision time, with FB 1 mV either side of the mean trip so that DEC flips on every strobe
* FB follows the steps through the divider capacitors while its mean stays at the trip
* both gates start from the operating point and reach their kickback ripple only with the
* 5 us time constant of the divider and the reference filter, so DEC is read after 7 us
alterparam ramp_on = 0
alterparam vout_hold = $&vout_trip
alterparam vout_step = 1.5m
reset
tran 0.5n 8u 0 2n
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* from the CLK edge to DEC settled, rising edges take DEC low and falling edges take it high
meas tran t_fall trig v(clk) val=$&half rise=1 td=7.1u targ v(dec) val=$&lo fall=1 td=7.1u
meas tran t_rise trig v(clk) val=$&half fall=1 td=7.3u targ v(dec) val=$&hi rise=1 td=7.3u
let t_decide_ns = 1e9*max(t_rise, t_fall)
print t_decide_ns

* time left from DEC settled to the falling edge of CC
meas tran cc_end_low when v(cc)=$&half fall=1 td=7.1u
meas tran cc_end_high when v(cc)=$&half fall=1 td=7.3u
let dec_margin_ns = 1e9*min(cc_end_low - 7.125u - t_fall, cc_end_high - 7.375u - t_rise)
print dec_margin_ns

* power with DEC flipping on every strobe, 4 MHz of strobes
meas tran idd_flip avg i(vvdd) from=4u to=8u
let pwr_uw = -1e6*idd_flip*v(vdd)[0]
print pwr_uw
end
.endc

.end
