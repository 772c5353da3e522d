weald_clkgen testbench

* supply and clock
vvdd vdd 0 {vdd}
* seven periods, then CLK parked low and high to show the idle currents
vclk clksrc 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd} 1000n {vdd} 1002n 0 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0 1750n 0 1752n {vdd} 2000n {vdd} 2002n 0 2250n 0 2252n {vdd} 2500n {vdd} 2502n 0 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0 3250n 0 3252n {vdd} 3500n {vdd} 3502n 0 5000n 0 5002n {vdd})
rclk clksrc clk 1k

* enables, two groups of each bank a period, every group in three of six periods
* ena moves 50 ns into CLK low and enb 50 ns into CLK high
vena0 ena0src 0 pwl(0n {vdd} 1050n {vdd} 1052n 0 2050n 0 2052n {vdd} 2550n {vdd} 2552n 0 3050n 0 3052n {vdd})
rena0 ena0src ena0 1k
vena1 ena1src 0 pwl(0n {vdd} 550n {vdd} 552n 0 1050n 0 1052n {vdd} 1550n {vdd} 1552n 0 2550n 0 2552n {vdd})
rena1 ena1src ena1 1k
vena2 ena2src 0 pwl(0n 0 550n 0 552n {vdd} 1050n {vdd} 1052n 0 1550n 0 1552n {vdd} 2050n {vdd} 2052n 0 2550n 0 2552n {vdd} 3050n {vdd} 3052n 0)
rena2 ena2src ena2 1k
vena3 ena3src 0 pwl(0n 0 1050n 0 1052n {vdd} 2550n {vdd} 2552n 0)
rena3 ena3src ena3 1k
venb0 enb0src 0 pwl(0n {vdd} 1300n {vdd} 1302n 0 2300n 0 2302n {vdd} 2800n {vdd} 2802n 0 3300n 0 3302n {vdd})
renb0 enb0src enb0 1k
venb1 enb1src 0 pwl(0n {vdd} 800n {vdd} 802n 0 1300n 0 1302n {vdd} 1800n {vdd} 1802n 0 2800n 0 2802n {vdd})
renb1 enb1src enb1 1k
venb2 enb2src 0 pwl(0n 0 800n 0 802n {vdd} 1300n {vdd} 1302n 0 1800n 0 1802n {vdd} 2300n {vdd} 2302n 0 2800n 0 2802n {vdd} 3300n {vdd} 3302n 0)
renb2 enb2src enb2 1k
venb3 enb3src 0 pwl(0n 0 1300n 0 1302n {vdd} 2800n {vdd} 2802n 0)
renb3 enb3src enb3 1k

xdut vdd 0 clk ena0 ena1 ena2 ena3 enb0 enb1 enb2 enb3 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 cc ck weald_clkgen

* loads, 15 fF a slice unit plus 20 fF of wire until weald_slice is ready
cla0 ta0 0 35f
cla1 ta1 0 35f
cla2 ta2 0 50f
cla3 ta3 0 80f
clb0 tb0 0 35f
clb1 tb1 0 35f
clb2 tb2 0 50f
clb3 tb3 0 80f
ccc cc 0 40f
cck ck 0 15f

.tran 0.2n 6000n

.control
set num_threads=1
save vdd clk cc ck ta0 ta3 tb0 i(vvdd)
run
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* strobe timing after the edges at 1250 ns and 1500 ns
meas tran cc_delay trig v(clk) val=$&half td=1200n rise=1 targ v(cc) val=$&half td=1200n rise=1
meas tran cc_delay_fall trig v(clk) val=$&half td=1450n fall=1 targ v(cc) val=$&half td=1450n rise=1
meas tran cc_width trig v(cc) val=$&half td=1300n rise=1 targ v(cc) val=$&half td=1300n fall=1
meas tran cc_width_fall trig v(cc) val=$&half td=1550n rise=1 targ v(cc) val=$&half td=1550n fall=1
meas tran cc_margin_rise trig v(cc) val=$&half td=1300n fall=1 targ v(clk) val=$&half td=1300n fall=1
meas tran cc_margin_fall trig v(cc) val=$&half td=1550n fall=1 targ v(clk) val=$&half td=1550n rise=1
let cc_delay_ns = cc_delay*1e9
let cc_delay_fall_ns = cc_delay_fall*1e9
let cc_width_ns = min(cc_width, cc_width_fall)*1e9
let cc_margin_ns = min(cc_margin_rise, cc_margin_fall)*1e9
print cc_delay_ns cc_delay_fall_ns cc_width_ns cc_margin_ns

* gaps between the banks at half swing, TA0 and TB0 fire in the first two periods and the last
meas tran gap_ab trig v(ta0) val=$&half td=3400n fall=1 targ v(tb0) val=$&half td=3400n rise=1
meas tran gap_ba trig v(tb0) val=$&half td=700n fall=1 targ v(ta0) val=$&half td=700n rise=1
let nonoverlap_ns = min(gap_ab, gap_ba)*1e9
print nonoverlap_ns

* TA3 fires in the third period
meas tran ta3_rise trig v(ta3) val=$&lo td=1200n rise=1 targ v(ta3) val=$&hi td=1200n rise=1
let t_rise_ns = ta3_rise*1e9
print t_rise_ns

* ck follows CLK
meas tran ck_delay trig v(clk) val=$&half td=1200n rise=1 targ v(ck) val=$&half td=1200n rise=1
let ck_delay_ns = ck_delay*1e9
print ck_delay_ns

* power over six whole periods, then the idle current with CLK low and high
meas tran ivdd avg i(vvdd) from=750n to=3750n
meas tran ivdd_low avg i(vvdd) from=4500n to=5000n
meas tran ivdd_high avg i(vvdd) from=5500n to=6000n
let pwr_uw = -ivdd*v(vdd)[0]*1e6
let idle_low_na = -ivdd_low*1e9
let idle_high_na = -ivdd_high*1e9
print pwr_uw idle_low_na idle_high_na
.endc

.end
