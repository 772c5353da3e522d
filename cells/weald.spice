* weald
.subckt weald VIN VOUT VSS CLK RUN RANGE VREF PGOOD
xcore VIN VOUT VSS CLK RUN RANGE VREF PGOOD CC CK DEC OV ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 R3A R3B STOP weald_core
xctrl VOUT VSS CC CK DEC PGOOD RUN RANGE OV ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 R3A R3B STOP weald_ctrl
.ends weald

* everything but the controller, whose ports the whole-circuit testbenches drive from a co-simulation
.subckt weald_core VIN VOUT VSS CLK RUN RANGE VREF PGOOD CC CK DEC OV ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 R3A R3B STOP

* cold start
xring VIN VSS STOP PHI PHIB weald_ring
xpump VIN VOUT VSS PHI PHIB weald_pump

* power good and feedback
xpgood VOUT VSS PGOOD OV weald_pgood
xfbdiv VOUT VSS PGOOD FB weald_fbdiv
xcmp VOUT VSS FB VREF CC DEC weald_cmp

* clocking
xclkgen VOUT VSS CLK ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 TA0 TA1 TA2 TA3 TB0 TB1 TB2 TB3 CC CK weald_clkgen

* bank A, transfers while CLK is high
xa0 VIN VOUT VSS TA0 R3A weald_slice units=1
xa1 VIN VOUT VSS TA1 R3A weald_slice units=1
xa2 VIN VOUT VSS TA2 R3A weald_slice units=2
xa3 VIN VOUT VSS TA3 R3A weald_slice units=4

* bank B, transfers while CLK is low
xb0 VIN VOUT VSS TB0 R3B weald_slice units=1
xb1 VIN VOUT VSS TB1 R3B weald_slice units=1
xb2 VIN VOUT VSS TB2 R3B weald_slice units=2
xb3 VIN VOUT VSS TB3 R3B weald_slice units=4

* wiring
* group lines run the length of their bank, about 0.5 mm each
cta0 TA0 VSS 60f
cta1 TA1 VSS 60f
cta2 TA2 VSS 80f
cta3 TA3 VSS 120f
ctb0 TB0 VSS 60f
ctb1 TB1 VSS 60f
ctb2 TB2 VSS 80f
ctb3 TB3 VSS 120f
cr3a R3A VSS 150f
cr3b R3B VSS 150f
ccc CC VSS 20f
cck CK VSS 10f
cdec DEC VSS 5f
cstop STOP VSS 20f
cpg PGOOD VSS 30f
cov OV VSS 5f
cphi PHI VSS 50f
cphib PHIB VSS 50f
.ends weald_core
