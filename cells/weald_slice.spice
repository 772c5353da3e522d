* weald_slice
.subckt weald_slice VIN VOUT VSS T R3 units=1
* units scales every device, because a multiplier on the instance leaves the kit's
* cap_cmim at one unit in a transient while the switches and drivers scale

* flying capacitors
* 91.2 um square gives 12.5 pF at typical
xca at ab cap_cmim w=91.2u l=91.2u m={units}
xcb bt bb cap_cmim w=91.2u l=91.2u m={units}

* rest switches
* narrow, since the rest phase has about 280 ns to settle
* s2 and s4 share g2, so cb floats charged to vin during a 2:1 transfer
xs1 at gr VIN VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m={units}
xs3 bt gr VIN VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m={units}
xs2 ab g2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m={units}
xs4 bb g2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m={units}

* transfer switches
* s5 sees only vout of drive with body effect, so it is wide
xs5 ab g5 VIN VSS sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m={units}
* s6 drive falls with the top of ca as ca discharges
xs6 bb g6 at at sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m={units}
* wells at vout, wide enough that the first rush of a transfer stays under 0.2 v of forward bias
xs7 VOUT g7 bt VOUT sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m={units}
xs8 VOUT g8 at VOUT sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u m={units}

* group line
* tb also pulls down the s5 gate
xtbn tb T VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m={units}
xtbp tb T VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

* interlock, g2 = nor(t, g5) and gx drive = nor(tb, g2)
* each side waits for the gate of the other, so no delay is needed
* weak pull-ups, so each side turns on a few ns after the other is off
xrn1 g2 T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m={units}
xrn2 g2 g5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
xrp1 rp T VOUT VOUT sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m={units}
xrp2 g2 g5 rp VOUT sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m={units}
xxn1 gxd tb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m={units}
xxn2 gxd g2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
xxp1 xp tb VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xxp2 gxd g2 xp VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}

* boosted gate nodes, vin to vin plus vout
* cross-coupled clamps hold the low node at vin, long channel for low leakage while t rests
xcr gr g2 cap_cmim w=9.5u l=9.5u m={units}
xcx gx gxd cap_cmim w=13u l=13u m={units}
xkr gr gx VIN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
xkx gx gr VIN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

* s5 gate
* rises only once gr is low, and tb pulls it down ahead of the fall of gx
* the narrow pull-up softens the first rush into vout through s8
xg5p g5 gr gx gx sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m={units}
xg5n g5 tb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}

* output gates, nand of the s5 gate and the ratio
* they follow g5, so s6 to s8 turn on after s5 and turn off as soon as g5 falls
* g7 and g8 share the pull-down, and g6 pulls down through g7
xr3n r3b R3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
xr3p r3b R3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m={units}
* shared pull-down sized for the s7 and s8 gates
xon xn g5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m={units}

* s6 gate runs from the top of ca, so s6 stays off while at is above vout in 2:1
* a branch to xn would leak from vout into at while the unit rests
xg6n g6 gxd g7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m={units}
xg6p1 g6 g5 at at sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m={units}
xg6p2 g6 R3 at at sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}
* holds g6 at vin while t rests, since the pmos above is subthreshold at 0.30 v and bb couples g6 below ground
xg6r g6 tb at VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

xg7n g7 R3 xn VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m={units}
xg7p1 g7 g5 VOUT VOUT sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m={units}
xg7p2 g7 R3 VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

xg8n g8 r3b xn VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m={units}
xg8p1 g8 g5 VOUT VOUT sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m={units}
xg8p2 g8 r3b VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={units}

* bottom plates, about 2% of the mim to substrate
cab ab VSS 200f m={units}
cbb bb VSS 200f m={units}

* wiring
cat at VSS 20f m={units}
cbt bt VSS 20f m={units}
cgr gr VSS 3f m={units}
cgx gx VSS 3f m={units}
cg5 g5 VSS 3f m={units}
cg6 g6 VSS 2f m={units}
cg7 g7 VSS 2f m={units}
cg8 g8 VSS 2f m={units}
.ends weald_slice
