* operating point
* At slow_cold the leakage of the switches and latches is too small to fix the voltage of
* nodes that only off devices reach (a slice's bottom plate, the ring's phases), and every
* stepping method fails. 10 GOhm from each node to ground settles them and leaks under
* 0.1 nA a node.
.options rshunt=1e10

* junction conductance
* With the default gmin of 1e-12 a few runs in thirty stopped with a time step too small just
* after a CLK edge. 1e-10 ran those runs through and leaks under 0.1 nA a junction, but other
* runs stopped in their place and the cause is not found.
.options gmin=1e-10

* breakpoints every 3 ns for 45 ns after each CLK edge
* The comparator regenerates inside one step when the step grows over the strobe, because a
* charge tolerance of 1e-12 lets its femtofarad nodes take any step, and the run then stops with
* a time step too small or the latch flips the wrong way. A PWL corner is a breakpoint, so these
* hold the step short until the decision is in the controller and the lines have moved.
vstrobe_steps strobe_steps 0 pwl(0 0 3n 0 6n 0 9n 0 12n 0 15n 0 18n 0 21n 0 24n 0 27n 0 30n 0 33n 0 36n 0 39n 0 42n 0 45n 0 250n 0) r=0
rstrobe_steps strobe_steps 0 1meg

* VOUT hold
* The source holds OUT at v_op through the operating point, moves it to v_start by t_lift and
* is disconnected at t_open, so that the run starts from a state the circuit has reached.
.subckt vout_hold OUT v_op=0.75 v_start=0.75 t_lift=0.2u t_open=1u
vhold hold 0 pwl(0 {v_op} {t_lift/4} {v_op} {t_lift} {v_start})
vopen open 0 pwl(0 1 {t_open} 1 {t_open+10n} 0)
shold hold OUT open 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ends vout_hold

* time step guards (benches/weald_step_guard.va, loaded by signoff/weald.toml)
* Each bounds the next step so that its node moves by at most 0.2 V, on the nodes where fast
* regenerative switching starts: the strobe's delay line and sharpeners, the strobe itself, the
* comparator's decision, and the power-good and OV buffers, whose edges reset or stop the
* controller. d3, the last slow stage of the delay line, moves by at most 30 mV a step while it
* is between 0.2 and 0.6 of VOUT, where d4 switches, and the power-good and OV buffer nodes take
* steps of at most 0.2 ns while they are between 0.2 and 0.7 of VOUT, since the stage they drive
* resets or stops the controller. Without them a step of about a nanosecond across such a switch
* could give a non-finite Newton iterate and stop the run (design review W17). On a 3 us window
* of conv at fast_hot, 2:1, 0.60 V, 1 uA they add 20% transient iterations.
nsg_d3 xdut.xcore.xclkgen.d3 vout 0 step_guard_ramp
nsg_d4 xdut.xcore.xclkgen.d4 vout 0 step_guard
nsg_d5 xdut.xcore.xclkgen.d5 vout 0 step_guard
nsg_ccb xdut.xcore.xclkgen.ccb vout 0 step_guard
nsg_cc xdut.cc vout 0 step_guard
nsg_hi xdut.xcore.xcmp.high vout 0 step_guard
nsg_lo xdut.xcore.xcmp.low vout 0 step_guard
nsg_dec xdut.dec vout 0 step_guard
nsg_pg xdut.xcore.xpgood.pgxb vout 0 step_guard_trip
nsg_ov xdut.xcore.xpgood.ovxb vout 0 step_guard_trip
.model step_guard weald_step_guard dvmax=0.2
.model step_guard_ramp weald_step_guard dvmax=0.2 dvwin=0.03 lo=0.2 hi=0.6
.model step_guard_trip weald_step_guard dvmax=0.2 dvwin=0.03 lo=0.2 hi=0.7 twin=0.2n
