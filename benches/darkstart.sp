weald dark start, cold start at full light with no run clock
.param vin=0.60

* photovoltaic cell, light from 0 V
vcell cell 0 pwl(0 0 1u {vin})
rcell cell vin 10
ccell vin 0 1n

* only OV can stop the ring while PGOOD waits for a clock and RUN is low
xring vin 0 ov phi phib weald_ring
xpump vin vout 0 phi phib weald_pump
xpgood vout 0 pgood ov weald_pgood

* radio held off, 200 pF, and the wiring of the top level
cout vout 0 200p
cpgood pgood 0 80f
cov ov 0 25f
cphi phi 0 50f
cphib phib 0 50f

.tran 1n 12u
.control
set num_threads=1
save v(vin) v(vout) v(ov) v(pgood) v(xpump.a4) v(xpump.b4)
run
meas tran t_ov when v(ov)=0.5 rise=1
meas tran vout_at_ov find v(vout) when v(ov)=0.5 rise=1
meas tran vout_peak_v max v(vout)
meas tran a4_peak max v(xpump.a4)
meas tran b4_peak max v(xpump.b4)
let node_peak_v = max(a4_peak, b4_peak)
let t_ov_us = t_ov*1e6
print t_ov_us node_peak_v
.endc
.end
