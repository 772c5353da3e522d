weald_fbdiv step response and enable at the power-good trip

* VOUT step with the divider enabled
vvout vout 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 {vdd}
xdut vout 0 en fb weald_fbdiv
cload fb 0 5f

* enable rising with VOUT held at the power-good trip, as when PGOOD rises
vhold vhold 0 0.715
vpg pgsrc 0 pwl(0 0 3u 0 3.002u 0.715)
rpg pgsrc pg 1k
xtrip vhold 0 pg fbtrip weald_fbdiv
ctrip fbtrip 0 5f

.tran 1n 20u
.control
set num_threads=1
run
meas tran fb_final find v(fb) at=19u
meas tran fb_50ns find v(fb) at=1.05u
meas tran fb_500ns find v(fb) at=1.5u
meas tran i_en avg i(vvout) from=15u to=19u
meas tran fbtrip_100ns find v(fbtrip) at=3.1u
meas tran fbtrip_final find v(fbtrip) at=19u
let fb_err_100ns_mv = 1000*abs(fbtrip_100ns - 0.715*2/3)
let fb_settle_err_mv = 1000*abs(fbtrip_100ns - fbtrip_final)
print fb_err_100ns_mv fb_settle_err_mv
.endc
.end
