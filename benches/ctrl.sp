weald_ctrl on transistors, a fixed decision pattern
vvdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rck ck_src ck 1k
* strobe 3 ns after each edge, 25 ns wide, as from the clock generator
vcc cc_src 0 pulse(0 {vdd} 3n 1n 1n 25n 250n)
rcc cc_src cc 1k
* fire, fire, fire, skip, skip, fire, skip, skip, skip, skip
vdec dec_src 0 pwl(0 0 400n 0 402n {vdd} 1150n {vdd} 1152n 0 1400n 0 1402n {vdd} 1650n {vdd} 1652n 0)
rdec dec_src dec 1k
vpg pg_src 0 pwl(0 0 100n 0 102n {vdd})
rpg pg_src pgood 1k
vrun run 0 0
vrange range 0 {vdd}
vov ov 0 0
vmeter vdd vdd_ctrl 0
xdut vdd_ctrl 0 cc ck dec pgood run range ov ena0 ena1 ena2 ena3 enb0 enb1 enb2 enb3 r3a r3b stop weald_ctrl
cload0 ena0 0 10f
cload1 ena1 0 10f
cload2 ena2 0 10f
cload3 ena3 0 10f
cload4 enb0 0 10f
cload5 enb1 0 10f
cload6 enb2 0 10f
cload7 enb3 0 10f
cload8 stop 0 20f
* KLU fails the operating point of the standard cells and then crawls, and a charge
* tolerance of 1e-12 stops the run at a clock edge, so this deck keeps the defaults
.options sparse chgtol=1e-14

.tran 1n 3u
.control
set num_threads=1
run
let unitsa = (v(ena0) + v(ena1) + 2*v(ena2) + 4*v(ena3))/v(vdd)
let unitsb = (v(enb0) + v(enb1) + 2*v(enb2) + 4*v(enb3))/v(vdd)
meas tran units_b1 find unitsb at=490n
meas tran units_a1 find unitsa at=740n
meas tran units_b2 find unitsb at=990n
meas tran units_a2 find unitsa at=1240n
meas tran units_b3 find unitsb at=1490n
meas tran units_a3 find unitsa at=1740n
meas tran units_b4 find unitsb at=1990n
meas tran units_a4 find unitsa at=2240n
meas tran stop_after find v(stop) at=1800n
meas tran i_avg avg i(vmeter) from=1u to=3u
* a brace parameter in the control section reads as the node vdd, so take its first sample
let p_uw = i_avg*v(vdd)[0]*1e6
echo "p_uw = $&p_uw"
.endc
.end
