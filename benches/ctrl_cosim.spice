.include ctrl_draw.spice

* weald_ctrl_model
* The controller's RTL runs in Icarus. Its outputs come back as ideal levels, and the core's
* supply current is drawn from VDD by weald_ctrl_draw, from the charge that the synthesised
* netlist takes on transistors for each strobe and each changed bit at this corner.
.subckt weald_ctrl_model VDD VSS CC CK DEC PGOOD RUN RANGE OV
+ ena0_a ena1_a ena2_a ena3_a enb0_a enb1_a enb2_a enb3_a r3a_a r3b_a stop_a unknown

* inputs at half the rail
aread [CC CK DEC PGOOD RUN RANGE OV] [cc_d ck_d dec_d pgood_raw ru_d range_d ov_d] ctrl_read
.model ctrl_read adc_bridge in_low=0.35 in_high=0.35 rise_delay=1n fall_delay=1n

* power-on edge
* The bridge starts every model input at 0 and passes on at time zero only the inputs that
* differ, so PGOOD into the model is raised from 1 to 2 ns, pulled low and released to follow
* the circuit at 9 ns, whatever the circuit's PGOOD is at the start. Only a falling PGOOD resets
* the model's flops, as a low level resets the netlist's.
vpower_on power_on VSS pwl(0 0 8n 0 9n 1)
vprime prime VSS pwl(0 0 1n 0 1.5n 1 2n 1 2.5n 0)
apower_on [power_on prime] [power_on_d prime_d] ctrl_read_on
.model ctrl_read_on adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n
apg [pgood_raw power_on_d] pgood_on ctrl_and
.model ctrl_and d_and rise_delay=1n fall_delay=1n
aprime [pgood_on prime_d] pgood_d ctrl_or
.model ctrl_or d_or rise_delay=1n fall_delay=1n

* controller
artl [cc_d ck_d dec_d pgood_d ru_d range_d ov_d]
+ [ena3_d ena2_d ena1_d ena0_d enb3_d enb2_d enb1_d enb0_d r3a_d r3b_d stop_d unknown_d
+ gear1_d gear0_d port3_d port2_d port1_d port0_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/weald_ctrl_check.vvp"]

* unknown-output flag
* 1 V while any output is unknown with PGOOD high, or where the core's draw was not measured
aflag [unknown_d] [unknown] ctrl_flag
.model ctrl_flag dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=1n t_fall=1n
rflag unknown VSS 1meg

* core supply
* The core's charge for a strobe, and for the bits that it changed, is drawn over 20 ns from
* 3 ns after the strobe falls, with 4 ns ramps, to leave the time steps of the transfer alone.
aend cc_d strobe_end ctrl_end
.model ctrl_end d_inverter rise_delay=1p fall_delay=1p
ahigh logic_high ctrl_high
.model ctrl_high d_pullup
awindow logic_high strobe_end null window_reset window_d window_n ctrl_window
.model ctrl_window d_dff clk_delay=3n reset_delay=1p rise_delay=1p fall_delay=1p
alength window_d window_reset ctrl_length
.model ctrl_length d_buffer rise_delay=20n fall_delay=1p
aevent [window_d gear0_d gear1_d port0_d port1_d port2_d port3_d]
+ [window gear0 gear1 port0 port1 port2 port3] ctrl_event
.model ctrl_event dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=4n t_fall=4n
xdraw VDD VSS window gear0 gear1 port0 port1 port2 port3 unknown weald_ctrl_draw

* outputs
* An output the model has not set yet is driven low, as after reset, so that the operating
* point holds every unit at rest with no flying node left floating.
adrive [ena0_d ena1_d ena2_d ena3_d enb0_d enb1_d enb2_d enb3_d r3a_d r3b_d stop_d]
+ [ena0_a ena1_a ena2_a ena3_a enb0_a enb1_a enb2_a enb3_a r3a_a r3b_a stop_a] ctrl_drive
.model ctrl_drive dac_bridge out_low=0 out_high=0.75 out_undef=0 t_rise=2n t_fall=2n
.ends weald_ctrl_model

* weald_ctrl_cosim
* the co-simulated controller, each output through a kit buffer on VOUT, so that every block
* still sees a transistor driver and a real edge
.subckt weald_ctrl_cosim VDD VSS CC CK DEC PGOOD RUN RANGE OV ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 R3A R3B STOP
xmodel VDD VSS CC CK DEC PGOOD RUN RANGE OV
+ ena0_a ena1_a ena2_a ena3_a enb0_a enb1_a enb2_a enb3_a r3a_a r3b_a stop_a unknown weald_ctrl_model

xbena0 ENA0 ena0_a VDD VSS sg13g2_buf_1
xbena1 ENA1 ena1_a VDD VSS sg13g2_buf_1
xbena2 ENA2 ena2_a VDD VSS sg13g2_buf_1
xbena3 ENA3 ena3_a VDD VSS sg13g2_buf_1
xbenb0 ENB0 enb0_a VDD VSS sg13g2_buf_1
xbenb1 ENB1 enb1_a VDD VSS sg13g2_buf_1
xbenb2 ENB2 enb2_a VDD VSS sg13g2_buf_1
xbenb3 ENB3 enb3_a VDD VSS sg13g2_buf_1
xbr3a R3A r3a_a VDD VSS sg13g2_buf_1
xbr3b R3B r3b_a VDD VSS sg13g2_buf_1
xbstop STOP stop_a VDD VSS sg13g2_buf_1

* input load of the standard cells that the model replaces
ccc CC VSS 6f
cck CK VSS 8f
cdec DEC VSS 6f
cpgood PGOOD VSS 20f
crun RUN VSS 3f
crange RANGE VSS 6f
cov OV VSS 3f
.ends weald_ctrl_cosim

* weald_cosim
* the whole IP with the controller co-simulated, ports as weald
.subckt weald_cosim VIN VOUT VSS CLK RUN RANGE VREF PGOOD
xcore VIN VOUT VSS CLK RUN RANGE VREF PGOOD CC CK DEC OV ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 R3A R3B STOP weald_core
xctrl VOUT VSS CC CK DEC PGOOD RUN RANGE OV ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 R3A R3B STOP weald_ctrl_cosim
.ends weald_cosim
