weald_fbdiv step response
vvout vout 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 {vdd}
xdut vout 0 en fb weald_fbdiv
cload fb 0 5f
.tran 1n 20u
.control
set num_threads=1
run
meas tran fb_final find v(fb) at=19u
meas tran fb_50ns find v(fb) at=1.05u
meas tran fb_500ns find v(fb) at=1.5u
meas tran i_en avg i(vvout) from=15u to=19u
.endc
.end
