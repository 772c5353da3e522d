* weald_fbdiv
.subckt weald_fbdiv VOUT VSS EN FB

* enable at the top
* The switch feeds the string and the top compensation capacitor together, so FB steps to
* two thirds of VOUT by charge sharing when EN rises, and sits at VSS while EN is low.
xmenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmenbp enb EN VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmen top enb VOUT VOUT sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ under 20 kohm, 0.3% of the string, charges 0.7 pf in about 15 ns

* string, 1:2
* about 4.8 MOhm over 9.6 MOhm keeps the string near 40 nW from 0.75 V, 66 nW at fast_hot
xrtop top FB VSS rhigh w=0.5u l=183.8u b=7 m=1
xrbot FB VSS VSS rhigh w=0.5u l=183.8u b=15 m=1

* compensation
* 0.9 pF under FB swamps the comparator gate and wiring, and with the 2.2 pF on top it
* balances about 0.2 pF of string capacitance on FB
xctop top FB cap_cmim w=38.6u l=38.6u
xcbot FB VSS cap_cmim w=24.4u l=24.4u

* wiring
cfb FB VSS 5f
ctop top VSS 2f
cenb enb VSS 1f
.ends weald_fbdiv
