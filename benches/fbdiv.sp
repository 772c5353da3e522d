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
meas tran fb_1us find v(fb) at=1.05u
.endc
.end
