weald_slice transfer at 2 MHz into three held output levels
.param ratio=3
vratio rat 0 {ratio}

* three units, each with its own input, held output and group line
vin1 vs1 0 {vin}
rin1 vs1 vin1 10
cin1 vin1 0 1n
vo1 vo1 0 0.70
vt1 ts1 0 pulse(0 0.70 100n 2n 2n 233n 500n)
rt1 ts1 t1 1k
vr1 rs1 0 {ratio > 2.5 ? 0.70 : 0}
rr1 rs1 r31 1k
xu1 vin1 vo1 0 t1 r31 weald_slice

vin2 vs2 0 {vin}
rin2 vs2 vin2 10
cin2 vin2 0 1n
vo2 vo2 0 0.75
vt2 ts2 0 pulse(0 0.75 100n 2n 2n 233n 500n)
rt2 ts2 t2 1k
vr2 rs2 0 {ratio > 2.5 ? 0.75 : 0}
rr2 rs2 r32 1k
xu2 vin2 vo2 0 t2 r32 weald_slice

vin3 vs3 0 {vin}
rin3 vs3 vin3 10
cin3 vin3 0 1n
vo3 vo3 0 0.80
vt3 ts3 0 pulse(0 0.80 100n 2n 2n 233n 500n)
rt3 ts3 t3 1k
vr3 rs3 0 {ratio > 2.5 ? 0.80 : 0}
rr3 rs3 r33 1k
xu3 vin3 vo3 0 t3 r33 weald_slice

* group line load of seven more units and the wire
ct1 t1 0 30f
ct2 t2 0 30f
ct3 t3 0 30f

.tran 0.5n 10.1u

.control
set num_threads=1
save i(vo1) i(vo2) i(vo3) i(vin2) vin2 t2 rat
save xu2.at xu2.ab xu2.bt xu2.bb xu2.gr xu2.gx xu2.g2 xu2.g4 xu2.g5 xu2.g6 xu2.g7 xu2.g8 xu2.w7 xu2.w8 xu2.gxd
run

* mean output current over the last eight periods
meas tran iout1 avg i(vo1) from=6.1u to=10.1u
meas tran iout2 avg i(vo2) from=6.1u to=10.1u
meas tran iout3 avg i(vo3) from=6.1u to=10.1u
meas tran iin2 avg i(vin2) from=6.1u to=10.1u
meas tran vin_mean avg v(vin2) from=6.1u to=10.1u
let slope = (iout3 - iout1)/0.1
let rout = -1/slope/16
let rout_kohm = rout/1000
let voc_v = 0.75 + iout2/(-slope)
let q_unit_pc = iout2*500e-9*1e12
let eff_unit_pct = 100*0.75*iout2/(-iin2*vin_mean)
let i_unit_ua = iout2*1e6
echo "rout_kohm = $&rout_kohm"
echo "voc_v = $&voc_v"
echo "q_unit_pc = $&q_unit_pc"
echo "eff_unit_pct = $&eff_unit_pct"
echo "i_unit_ua = $&i_unit_ua"

* packet landed by 125 ns after the group line rises
meas tran q125 integ i(vo2) from=9.6u to=9.725u
meas tran q500 integ i(vo2) from=9.6u to=10.1u
let settle_pct = 100*q125/q500
echo "settle_pct = $&settle_pct"

* gate drive, rest near its end and transfer near its end
meas tran vr_in find v(vin2) at=10.05u
meas tran vr_gr find v(xu2.gr) at=10.05u
meas tran vr_g2 find v(xu2.g2) at=10.05u
meas tran vr_g4 find v(xu2.g4) at=10.05u
meas tran vx_ab find v(xu2.ab) at=9.8u
meas tran vx_g5 find v(xu2.g5) at=9.8u
meas tran vx_at find v(xu2.at) at=9.8u
meas tran vx_g6 find v(xu2.g6) at=9.8u
meas tran vx_g7 find v(xu2.g7) at=9.8u
meas tran vx_g8 find v(xu2.g8) at=9.8u
let drive_s1 = vr_gr - vr_in
let drive_s2 = vr_g2
let drive_s4 = vr_g4
let drive_s5 = vx_g5 - vx_ab
let drive_s6 = vx_at - vx_g6
let drive_s7 = 0.75 - vx_g7
let drive_s8 = 0.75 - vx_g8
let drive_min = min(drive_s1, min(drive_s2, drive_s5))
let ratio_v = v(rat)[0]
if ratio_v > 2.5
  let drive_min = min(drive_min, min(drive_s4, min(drive_s6, drive_s7)))
else
  let drive_min = min(drive_min, drive_s8)
end
let drive_over_2vin = drive_min/(2*vin_mean)
echo "drive_s1_v = $&drive_s1"
echo "drive_s2_v = $&drive_s2"
echo "drive_s5_v = $&drive_s5"
echo "drive_s6_v = $&drive_s6"
echo "drive_s7_v = $&drive_s7"
echo "drive_s8_v = $&drive_s8"
echo "min_gate_drive_v = $&drive_min"
echo "drive_over_2vin = $&drive_over_2vin"

* device voltage, highest node against the lowest, and well forward bias
let node_max = max(xu2.at, max(xu2.bt, max(xu2.bb, max(xu2.gr, max(xu2.gx, max(xu2.g5, max(xu2.g8, max(xu2.w7, xu2.w8))))))))
let node_min = min(xu2.ab, min(xu2.bb, min(xu2.gr, min(xu2.gx, min(xu2.g5, min(xu2.g6, xu2.g8))))))
meas tran vhigh max node_max from=6.1u to=10.1u
meas tran vlow min node_min from=6.1u to=10.1u
let vmax_dev_v = vhigh - min(vlow, 0)
echo "vmax_dev_v = $&vmax_dev_v"
let fwd = max(xu2.bt - xu2.w7, max(0.75 - xu2.w7, max(xu2.at - xu2.w8, max(0.75 - xu2.w8, max(xu2.bb - xu2.at, max(xu2.g5 - xu2.gx, max(-xu2.ab, -xu2.gr)))))))
meas tran jfwd_max_v max fwd from=6.1u to=10.1u

* break-before-make, rest off to transfer on and back
meas tran t_roff when v(xu2.g2)=0.375 fall=last from=9.5u to=9.8u
meas tran t_xon when v(xu2.gxd)=0.375 rise=last from=9.5u to=9.8u
meas tran t_xoff when v(xu2.gxd)=0.375 fall=last from=9.8u to=10.1u
meas tran t_ron when v(xu2.g2)=0.375 rise=last from=9.8u to=10.1u
let bbm_ns = 1e9*min(t_xon - t_roff, t_ron - t_xoff)
let delay_ns = 1e9*(t_xon - 9.6e-6)
echo "bbm_ns = $&bbm_ns"
echo "t_to_transfer_ns = $&delay_ns"
.endc
.end
