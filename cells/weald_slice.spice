* weald_slice
.subckt weald_slice VIN VOUT VSS T R3 units=1
* units scales every device, because a multiplier on the instance leaves the kit's
* cap_cmim at one unit in a transient while the switches and drivers scale

* flying capacitors
* two 91.2 by 45.6 um halves give 12.5 pF at typical, since one MIM may cover at most 5625 um2
* cb has its bottom plate on bt, which swings by vout less vin in place of the 2 vin of bb
xca at ab cap_cmim w=91.2u l=45.6u m={2*units}
xcb bb bt cap_cmim w=91.2u l=45.6u m={2*units}

* rest switches
* 2 um settles the rest phase in about 40 ns at slow_cold
xs1 at gr VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}
xs3 bt gr VIN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}
xs2 ab g2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}
xs4 bb g2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}

* transfer switches
* sized for the packet to land by 125 ns at slow_cold, no wider, since their gate charge
* is most of what a firing costs
xs5 ab g5 VIN VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u m={units}
xs6 bb g6 at at sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}
xs7 VOUT g7 bt VOUT sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u m={units}
* wells at vout, wide enough that the first rush of a 2:1 transfer stays under 0.2 v of forward bias
xs8 VOUT g8 at VOUT sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u m={units}

* group line inverse
* small, it drives only the s5 pull-down, the boost drive and the g2 resistor
xtbn tb T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xtbp tb T VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

* rest gate
* falls with t, and rises through the resistor from tb, which holds the rest switches off
* for at least 5 ns at fast_hot after the transfer switches open
xg2n g2 T VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u m={units}
xr2 tb g2 VSS rhigh w=0.5u l=150u b=0 m={units}

* boosted gate nodes, vin to vin plus vout
* cross-coupled clamps hold the low node at vin, minimum devices since they only restore
* the charge each firing takes from gx
xcr gr g2 cap_cmim w=9.5u l=9.5u m={units}
xcx gx gxd cap_cmim w=9.5u l=9.5u m={units}
xkr gr gx VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xkx gx gr VIN VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}

* transfer boost drive
* gxd rises one stage after g2 falls, so the clamp on gx is off before the boost
* the resistor in the pull-up source slows the rise, which holds the transfer switches off
* after the rest switches open, and its far end stays at vout to keep its own capacitance
* out of the firing charge
xxp gxd tb xs VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
xrx VOUT xs VSS rhigh w=0.5u l=50u b=0 m={units}
xxn gxd tb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m={units}

* s5 gate
* rises with gx once gr is low, and tb pulls it down in the same stage as gx falls
* the pull-down is more than twice the pull-up, to keep g5 within 0.2 v of gx as both fall
xg5p g5 gr gx gx sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xg5n g5 tb VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u m={units}

* s7 gate, low only in a 3:1 transfer
* the r3 pmos holds g7 at vout in 2:1, where g6 follows at and would couple g7 up
xg7p g7 g5 VOUT VOUT sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m={units}
xg7h g7 R3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xg7r g7 R3 n7 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
xg7n n7 g5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

* s8 gate, low only in a 2:1 transfer
* the pull-down returns g8 to r3, so it only acts while r3 is low
xg8p g8 g5 VOUT VOUT sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m={units}
xg8n g8 g5 R3 VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u m={units}

* s6 gate, at the top of ca at rest and pushed below ground by the fall of g7 in 3:1
* only p+ in wells at the top of ca touches g6, so the negative level forward biases nothing
* in 2:1 g6 follows at through the r3 pmos, so s6 stays off while at is above vin
* minimum clamps, since the coupling is reversible and they only fix the level at rest
xc6 g6 g7 cap_cmim w=5u l=5u m={units}
xg6t g6 T at at sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xg6r g6 R3 at at sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}

* bottom plates, about 2% of the mim to substrate
cab ab VSS 200f m={units}
cbt bt VSS 200f m={units}
cr2 g2 VSS 2.7f m={units}
cxt gxd VSS 2.7f m={units}

* wiring
cat at VSS 20f m={units}
cbw bt VSS 20f m={units}
cgr gr VSS 3f m={units}
cgx gx VSS 3f m={units}
cg5 g5 VSS 3f m={units}
cg6 g6 VSS 2f m={units}
cg7 g7 VSS 2f m={units}
cg8 g8 VSS 2f m={units}
.ends weald_slice
