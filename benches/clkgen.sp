weald_clkgen testbench

.param en=45n

* supply and clock
vvdd vdd 0 {vdd}
* seven periods, then CLK parked low and high for the idle currents
vclk clksrc 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd} 1000n {vdd} 1002n 0
+ 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0 1750n 0 1752n {vdd} 2000n {vdd} 2002n 0 2250n 0 2252n {vdd}
+ 2500n {vdd} 2502n 0 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0 3250n 0 3252n {vdd} 3500n {vdd} 3502n 0
+ 5000n 0 5002n {vdd})
rclk clksrc clk 1k

* enables as the controller drives them, en after each CLK edge
* a bank's enables are set after the strobe of its own edge and cleared after the strobe of the next
* ENA0 and ENB0 also pulse once at the edge that ends their phase, and their lines must stay low
vena0 ena0src 0 pwl(0 0 {250n+en} 0 {252n+en} {vdd} {500n+en} {vdd} {502n+en} 0
+ {750n+en} 0 {752n+en} {vdd} {1000n+en} {vdd} {1002n+en} 0 {2750n+en} 0 {2752n+en} {vdd}
+ {3000n+en} {vdd} {3002n+en} 0 3500n 0 3502n {vdd} {3500n+en} {vdd} {3502n+en} 0)
rena0 ena0src ena0 1k
vena1 ena1src 0 pwl(0 0 {1250n+en} 0 {1252n+en} {vdd} {1500n+en} {vdd} {1502n+en} 0
+ {2750n+en} 0 {2752n+en} {vdd} {3000n+en} {vdd} {3002n+en} 0)
rena1 ena1src ena1 1k
vena2 ena2src 0 pwl(0 0 {1250n+en} 0 {1252n+en} {vdd} {1500n+en} {vdd} {1502n+en} 0
+ {2750n+en} 0 {2752n+en} {vdd} {3000n+en} {vdd} {3002n+en} 0 {3250n+en} 0 {3252n+en} {vdd}
+ {3500n+en} {vdd} {3502n+en} 0)
rena2 ena2src ena2 1k
vena3 ena3src 0 pwl(0 0 {750n+en} 0 {752n+en} {vdd} {1000n+en} {vdd} {1002n+en} 0
+ {1750n+en} 0 {1752n+en} {vdd} {2000n+en} {vdd} {2002n+en} 0 {2750n+en} 0 {2752n+en} {vdd}
+ {3000n+en} {vdd} {3002n+en} 0)
rena3 ena3src ena3 1k
venb0 enb0src 0 pwl(0 0 {1500n+en} 0 {1502n+en} {vdd} {1750n+en} {vdd} {1752n+en} 0
+ {2500n+en} 0 {2502n+en} {vdd} {2750n+en} {vdd} {2752n+en} 0 3250n 0 3252n {vdd}
+ {3250n+en} {vdd} {3252n+en} 0)
renb0 enb0src enb0 1k
venb1 enb1src 0 pwl(0 0 {500n+en} 0 {502n+en} {vdd} {750n+en} {vdd} {752n+en} 0
+ {1000n+en} 0 {1002n+en} {vdd} {1250n+en} {vdd} {1252n+en} 0 {2500n+en} 0 {2502n+en} {vdd}
+ {2750n+en} {vdd} {2752n+en} 0)
renb1 enb1src enb1 1k
venb2 enb2src 0 pwl(0 0 {1000n+en} 0 {1002n+en} {vdd} {1250n+en} {vdd} {1252n+en} 0
+ {2000n+en} 0 {2002n+en} {vdd} {2250n+en} {vdd} {2252n+en} 0 {2500n+en} 0 {2502n+en} {vdd}
+ {2750n+en} {vdd} {2752n+en} 0)
renb2 enb2src enb2 1k
venb3 enb3src 0 pwl(0 0 {1500n+en} 0 {1502n+en} {vdd} {1750n+en} {vdd} {1752n+en} 0
+ {2500n+en} 0 {2502n+en} {vdd} {2750n+en} {vdd} {2752n+en} 0 {3500n+en} 0 {3502n+en} {vdd}
+ {5000n+en} {vdd} {5002n+en} 0)
renb3 enb3src enb3 1k

xdut vdd 0 clk ena0 ena1 ena2 ena3 enb0 enb1 enb2 enb3 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 cc ck weald_clkgen

* loads, 15 fF a unit plus the wire
* the line loads hang on zero-volt sources so that their own charge can be taken out of the power
vla0 ta0 la0 0
cla0 la0 0 75f
vla1 ta1 la1 0
cla1 la1 0 75f
vla2 ta2 la2 0
cla2 la2 0 110f
vla3 ta3 la3 0
cla3 la3 0 180f
vlb0 tb0 lb0 0
clb0 lb0 0 75f
vlb1 tb1 lb1 0
clb1 lb1 0 75f
vlb2 tb2 lb2 0
clb2 lb2 0 110f
vlb3 tb3 lb3 0
clb3 lb3 0 180f
ccc cc 0 40f
cck ck 0 15f

.tran 0.2n 6000n

.control
set num_threads=1

* short run to find the strobe end, then the enables follow it by 2 ns
save clk cc
tran 0.2n 800n
let half = 0.5*v(clk)[length(v(clk))-1]
meas tran first_end_r trig v(clk) val=$&half td=200n rise=1 targ v(cc) val=$&half td=200n fall=1
meas tran first_end_f trig v(clk) val=$&half td=450n fall=1 targ v(cc) val=$&half td=450n fall=1
let en_new = max(first_end_r, first_end_f) + 3n
alterparam en = $&en_new
set en_value = $&en_new
reset

save vdd clk cc ck ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 i(vvdd)
+ i(vla0) i(vla1) i(vla2) i(vla3) i(vlb0) i(vlb1) i(vlb2) i(vlb3)
tran 0.2n 6000n
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let en = $en_value

* strobe after the edges at 1250 ns and 1500 ns
meas tran delay_r trig v(clk) val=$&half td=1200n rise=1 targ v(cc) val=$&half td=1200n rise=1
meas tran delay_f trig v(clk) val=$&half td=1450n fall=1 targ v(cc) val=$&half td=1450n rise=1
meas tran end_r trig v(clk) val=$&half td=1200n rise=1 targ v(cc) val=$&half td=1200n fall=1
meas tran end_f trig v(clk) val=$&half td=1450n fall=1 targ v(cc) val=$&half td=1450n fall=1
let cc_delay_ns = max(delay_r, delay_f)*1e9
let cc_width_ns = min(end_r - delay_r, end_f - delay_f)*1e9
let cc_end_ns = max(end_r, end_f)*1e9
print cc_delay_ns cc_width_ns cc_end_ns

* gap between the banks, from the last line of one to the first of the other, at half swing
let anya = 0.5*(v(ta0) + v(ta1) + abs(v(ta0) - v(ta1)))
let anya = 0.5*(anya + v(ta2) + abs(anya - v(ta2)))
let anya = 0.5*(anya + v(ta3) + abs(anya - v(ta3)))
let anyb = 0.5*(v(tb0) + v(tb1) + abs(v(tb0) - v(tb1)))
let anyb = 0.5*(anyb + v(tb2) + abs(anyb - v(tb2)))
let anyb = 0.5*(anyb + v(tb3) + abs(anyb - v(tb3)))
meas tran gap_ab1 trig anya val=$&half td=990n fall=1 targ anyb val=$&half td=990n rise=1
meas tran gap_ba2 trig anyb val=$&half td=1240n fall=1 targ anya val=$&half td=1240n rise=1
meas tran gap_ba5 trig anyb val=$&half td=2740n fall=1 targ anya val=$&half td=2740n rise=1
let nonoverlap_ns = min(gap_ab1, min(gap_ba2, gap_ba5))*1e9
print nonoverlap_ns

* a line crossing mid-swing upwards while CC is still high
let ccon = v(cc) gt $&half
let early = 0*ccon
foreach line ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3
  let mid = (v($line) gt 0.3*v(vdd)) * (v($line) lt 0.7*v(vdd))
  let early = early + mid * (deriv(v($line)) gt 1e6) * ccon
end
let early_rise = vecmax(early) gt 0
print early_rise

* enables that change at the very edge that ends their phase
meas tran peak_a0 max v(ta0) from=3500n to=3560n
meas tran peak_b0 max v(tb0) from=3250n to=3310n
let line_glitch_mv = max(peak_a0, peak_b0)*1e3
print line_glitch_mv

* TA3 fires in the period from 750 ns
let ta3_from = 750n + en
meas tran ta3_rise trig v(ta3) val=$&lo td=$&ta3_from rise=1 targ v(ta3) val=$&hi td=$&ta3_from rise=1
let t_rise_ns = ta3_rise*1e9
print t_rise_ns

* CK follows CLK
meas tran ck_r trig v(clk) val=$&half td=1200n rise=1 targ v(ck) val=$&half td=1200n rise=1
meas tran ck_f trig v(clk) val=$&half td=1450n fall=1 targ v(ck) val=$&half td=1450n fall=1
let ck_delay_ns = max(ck_r, ck_f)*1e9
print ck_delay_ns

* power over six periods, less the charge that the line drivers put into their loads
meas tran ivdd avg i(vvdd) from=750n to=3750n
let qline = 0*i(vla0)
foreach load vla0 vla1 vla2 vla3 vlb0 vlb1 vlb2 vlb3
  let qline = qline + 0.5*(i($load) + abs(i($load)))
end
meas tran iline avg qline from=750n to=3750n
let pwr_total_uw = -ivdd*v(vdd)[0]*1e6
let pwr_lines_uw = iline*v(vdd)[0]*1e6
let pwr_uw = pwr_total_uw - pwr_lines_uw
print pwr_total_uw pwr_lines_uw pwr_uw

* idle current, CLK low and then high
meas tran ivdd_low avg i(vvdd) from=4500n to=5000n
meas tran ivdd_high avg i(vvdd) from=5500n to=6000n
let idle_low_na = -ivdd_low*1e9
let idle_high_na = -ivdd_high*1e9
print idle_low_na idle_high_na
.endc

.end
