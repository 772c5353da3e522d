weald_ctrl on transistors beside its co-simulated model, a fixed decision pattern
.include ctrl_cosim.spice
* pattern 0: fire, fire, fire, skip, skip, fire, skip, skip, skip, skip
* pattern 1: no strobe and no CLK after PGOOD, the core's leakage
* pattern 2: skips only, the gear falls to one unit
* pattern 3: fire and skip in turn, the gear holds and the enables toggle
* pattern 4: two fires and two skips in turn, the gear steps on every second strobe
.param pattern=0
.param clocked={pattern == 1 ? 0 : 1}

vvdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd*clocked} 0 2n 2n 248n 500n)
rck ck_src ck 1k
* strobe 3 ns after each edge, 25 ns wide, as from the clock generator
vcc cc_src 0 pulse(0 {vdd*clocked} 3n 1n 1n 25n 250n)
rcc cc_src cc 1k

* decisions
* Pattern 0 moves DEC between strobes; the others move it 2 ns into a strobe, as the comparator does.
vdec0 dec0 0 pwl(0 0 400n 0 402n {vdd} 1150n {vdd} 1152n 0 1400n 0 1402n {vdd} 1650n {vdd} 1652n 0)
vdec3 dec3 0 pulse(0 {vdd} 255n 1n 1n 249n 500n)
vdec4 dec4 0 pulse(0 {vdd} 255n 1n 1n 499n 1000n)
.param take0={pattern == 0 ? 1 : 0} take3={pattern == 3 ? 1 : 0} take4={pattern == 4 ? 1 : 0}
bdec dec_src 0 v=take0*v(dec0) + take3*v(dec3) + take4*v(dec4)
rdec dec_src dec 1k

vpg pg_src 0 pwl(0 0 100n 0 102n {vdd})
rpg pg_src pgood 1k
vrun run 0 0
vrange range 0 {vdd}
vov ov 0 0

* synthesised netlist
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

* co-simulated model and its supply draw
* The model's PGOOD rises and falls once before it follows the bench, because the bridge
* passes on no falling edge at time zero and the model would not leave reset in a known state.
vpg_model pg_model 0 pwl(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0 100n 0 102n {vdd})
vmeter_model vdd vdd_model 0
xmodel vdd_model 0 cc ck dec pg_model run range ov
+ mena0 mena1 mena2 mena3 menb0 menb1 menb2 menb3 mr3a mr3b mstop unknown weald_ctrl_model

* KLU fails the operating point of the standard cells and then crawls, and a charge
* tolerance of 1e-12 stops the run at a clock edge, so this deck keeps the defaults
.options sparse chgtol=1e-14

.tran 1n 3u
.control
set num_threads=1
save v(vdd) v(ena0) v(ena1) v(ena2) v(ena3) v(enb0) v(enb1) v(enb2) v(enb3) v(stop) v(unknown)
save i(vmeter) i(vmeter_model) v(xmodel.window) v(xmodel.xdraw.gear) v(xmodel.xdraw.port) v(xmodel.xdraw.known)
save v(mena0) v(mena1) v(mena2) v(mena3) v(menb0) v(menb1) v(menb2) v(menb3)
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

* the model's units must be the netlist's, halfway between strobes
let model_units = (v(mena0) + v(mena1) + 2*v(mena2) + 4*v(mena3) + v(menb0) + v(menb1) + 2*v(menb2) + 4*v(menb3))/0.75
let units = unitsa + unitsb
let units_differ = abs(model_units - units)
let units_mismatch = 0
let sample = 0
while sample < 10
  let sample_time = 490e-9 + 250e-9*sample
  meas tran differ find units_differ at=$&sample_time
  let units_mismatch = units_mismatch + differ
  let sample = sample + 1
end
meas tran model_unknown max v(unknown) from=400n to=3u
meas tran draw_known find v(xmodel.xdraw.known) at=1u
if units_mismatch > 0.5
  echo Error: the co-simulated model fires other units than the netlist
end
if draw_known > 0.5
  if model_unknown > 0.5
    echo Error: an output of the co-simulated model is unknown while PGOOD is high
  end
end

* supply power over the window, netlist and model
meas tran i_avg avg i(vmeter) from=1u to=3u
meas tran i_model avg i(vmeter_model) from=1u to=3u
* a brace parameter in the control section reads as the node vdd, so take its first sample
let p_uw = i_avg*v(vdd)[0]*1e6
let model_uw = i_model*v(vdd)[0]*1e6
let draw_error_pct = 100*(model_uw - p_uw)/p_uw

* events in the window, each counted in a 20 ns window after its strobe
let gear_window = v(xmodel.window)*v(xmodel.xdraw.gear)
let port_window = v(xmodel.window)*v(xmodel.xdraw.port)
meas tran strobe_ns integ v(xmodel.window) from=1u to=3u
meas tran gear_ns integ gear_window from=1u to=3u
meas tran port_ns integ port_window from=1u to=3u
let strobes = strobe_ns/20e-9
let gear_bits = gear_ns/20e-9
let port_bits = port_ns/20e-9
echo "p_uw = $&p_uw"
if draw_known > 0.5
  echo "model_uw = $&model_uw"
  echo "draw_error_pct = $&draw_error_pct"
else
  echo "note: no measured core draw at this corner, so the model's draw is not compared"
end
echo "strobes = $&strobes"
echo "gear_bits = $&gear_bits"
echo "port_bits = $&port_bits"
.endc
.end
