* weald_slice
.subckt weald_slice VIN VOUT VSS T R3

* flying capacitors
* 91.2 um square gives 12.5 pF at typical
xca at ab cap_cmim w=91.2u l=91.2u
xcb bt bb cap_cmim w=91.2u l=91.2u

* rest switches
* boosted gate only reaches vout above vin, 2.5 kohm at ss still settles the rest
xs1 at gr VIN VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
xs3 bt gr VIN VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
* source at vss, gate at vout
xs2 ab g2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs4 bb g4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* transfer switches
* bottom of ca onto vin, gate from the boosted transfer node, wide for settling at ss
xs5 ab g5 VIN VSS sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 2 vin of drive at the start of transfer, falling as ca discharges
xs6 bb g6 at at sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* vout of drive, 0.2 kohm at ss
xs7 VOUT g7 bt w7 sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs8 VOUT g8 at w8 sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* well selectors for the output switches
* the nodes cross vout every firing, so each well follows the higher side
xw7a w7 VOUT bt w7 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw7b w7 bt VOUT w7 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw8a w8 VOUT at w8 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw8b w8 at VOUT w8 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* input buffers
xtbn tb T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtbp tb T VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtdn td tb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtdp td tb VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrbn r3b R3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrbp r3b R3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* break-before-make
* rest = nor(td, xd), transfer = nor(tb, rd)
xran1 rs td VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xran2 rs xd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrap1 rs td rap VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrap2 rap xd VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xxan1 xs tb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xxan2 xs rd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xxap1 xs tb xap VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xxap2 xap rd VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* delay, two long-channel inverters on each side
* sized for 5 ns of non-overlap at ff, 70 c
xrd1n rsb rs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd1p rsb rs VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd2n rd rsb VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrd2p rd rsb VOUT VOUT sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xxd1n xsb xs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xxd1p xsb xs VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xxd2n xd xsb VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xxd2p xd xsb VOUT VOUT sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
crd rd VSS 15f
cxd xd VSS 15f

* rest drivers
* g2 drives s2 and the rest boost capacitor
xg2n g2 rsb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg2p g2 rsb VOUT VOUT sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* s4 stays on in 2:1, so cb is parked across vin
xn4n1 n4 rs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn4n2 n4 r3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn4p1 n4 rs n4p VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn4p2 n4p r3b VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg4n g4 n4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xg4p g4 n4 VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* transfer drivers
xgxn gxd xsb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xgxp gxd xsb VOUT VOUT sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* x3 = xs and r3, x2 = xs and not r3
xx3n1 x3 xsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xx3n2 x3 r3b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xx3p1 x3 xsb x3p VOUT sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xx3p2 x3p r3b VOUT VOUT sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xx2n1 x2 xsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xx2n2 x2 R3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xx2p1 x2 xsb x2p VOUT sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xx2p2 x2p R3 VOUT VOUT sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* boosted gate nodes, vin to vin plus vout
* cross-coupled clamps hold the low node at vin, long channel for low leakage while t rests
xcr gr g2 cap_cmim w=9.5u l=9.5u
xcx gx gxd cap_cmim w=13u l=13u
xkr gr gx VIN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xkx gx gr VIN VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* s5 gate, 0 at rest and the boosted node in transfer
* the pull-down must beat the fall of gx, or g5 forward biases the driver well
xg5p g5 gr gx gx sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg5n g5 xsb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* s6 gate, runs from ca top so s6 stays off while at is high
xg6p g6 x3 at at sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg6n g6 x3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* s7 gate
xg7p g7 x3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg7n g7 x3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* s8 gate
* vout is high enough to hold s8 off, since at stays within 0.1 v of vout in a 3:1 transfer
xg8p g8 x2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xg8n g8 x2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bottom plates, about 2% of the mim to substrate
cab ab VSS 200f
cbb bb VSS 200f

* wiring
cat at VSS 20f
cbt bt VSS 20f
cgr gr VSS 3f
cgx gx VSS 3f
cg5 g5 VSS 3f
cg6 g6 VSS 2f
cg7 g7 VSS 2f
cg8 g8 VSS 2f
cw7 w7 VSS 3f
cw8 w8 VSS 3f
.ends weald_slice
