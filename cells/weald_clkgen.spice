.subckt weald_clkgen VDD VSS CLK ENA0 ENA1 ENA2 ENA3 ENB0 ENB1 ENB2 ENB3 TA0 TA1 TA2 TA3 TB0 TB1 TB2 TB3 CC CK

* clock input and CK
* clkb carries the CK inverter, the detector and the bank B gating
xmi1p clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmi1n clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 15 fF of standard-cell inputs and the bank gating
xmckp CK clkb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmckn CK clkb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* strobe delay line
* the line and the edge detector take CLK itself, whose 1 kOhm source charges their 13 fF
* within tens of ps, so the strobe starts one inverter earlier than it would from CK
* a minimum inverter gives only 0.26 ns at slow_cold, so the three slow stages use long
* channels, with the pmos a quarter of the nmos length so that both CLK edges see the same delay
xmd1p d1 CLK VDD VDD sg13_lv_pmos w=0.15u l=1.65u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmd1n d1 CLK VSS VSS sg13_lv_nmos w=0.15u l=6.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmd2p d2 d1 VDD VDD sg13_lv_pmos w=0.15u l=1.65u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmd2n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=6.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmd3p d3 d2 VDD VDD sg13_lv_pmos w=0.15u l=1.65u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmd3n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=6.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* steeper edge into the sharpeners, which would otherwise draw crowbar current
xmd4p d4 d3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmd4n d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* sharpeners, d6 is the delayed clock and d5 its complement
* they drive the detector and the CC inverter gate, a few fF
xmd5p d5 d4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd5n d5 d4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd6p d6 d5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd6n d6 d5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* edge detector
* ccb follows d6 while CLK is high and d5 while it is low, so it is low from each edge
* until the delay line catches up
* 0.3 um gates, they only drive the CC inverter gate
xmxap ccb clkb d6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmxan ccb CLK d6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmxbp ccb CLK d5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmxbn ccb clkb d5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* CC drives about 40 fF of comparator clock and flop input
xmccp CC ccb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmccn CC ccb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* group gating
* each NAND pulls down into the opposite clock phase instead of through a series nmos, to save
* a device a line
* the gate charge of the fired drivers is then drawn from clkb and CK at the edges
* minimum devices, each drives only its own driver gate
xmga0c na0 CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga0e na0 ENA0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmga0n na0 ENA0 clkb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga1c na1 CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga1e na1 ENA1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmga1n na1 ENA1 clkb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga2c na2 CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga2e na2 ENA2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmga2n na2 ENA2 clkb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga3c na3 CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmga3e na3 ENA3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmga3n na3 ENA3 clkb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb0c nb0 clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb0e nb0 ENB0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmgb0n nb0 ENB0 CK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb1c nb1 clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb1e nb1 ENB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmgb1n nb1 ENB1 CK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb2c nb2 clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb2e nb2 ENB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmgb2n nb2 ENB2 CK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb3c nb3 clkb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmgb3e nb3 ENB3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmgb3n nb3 ENB3 CK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* line drivers
* pull-up scaled to the load, 75, 75, 110 and 180 fF for 1, 1, 2 and 4 units with their wire
xmta0p TA0 na0 VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xmta0n TA0 na0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmta1p TA1 na1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xmta1n TA1 na1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmta2p TA2 na2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmta2n TA2 na2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmta3p TA3 na3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmta3n TA3 na3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmtb0p TB0 nb0 VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xmtb0n TB0 nb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtb1p TB1 nb1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xmtb1n TB1 nb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtb2p TB2 nb2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtb2n TB2 nb2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmtb3p TB3 nb3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtb3n TB3 nb3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wiring
cwclkb clkb VSS 3f
cwck CK VSS 3f
cwccb ccb VSS 1f
.ends weald_clkgen
