* weald_fbdiv
.subckt weald_fbdiv VOUT VSS EN FB

* string, 1:2
* about 2.4 MOhm over 4.8 MOhm keeps the string near 80 nW from 0.75 V
xrtop VOUT FB VSS rhigh w=0.5u l=183.8u b=3 m=1
xrbot FB nbot VSS rhigh w=0.5u l=183.8u b=7 m=1

* compensation
* 1.0 pF under FB swamps the comparator gate and wiring, and the top takes 2.2 pF
* in place of 2.0 pF to balance about 0.1 pF of string capacitance on FB
xctop VOUT FB cap_cmim w=38.6u l=38.6u
xcbot FB VSS cap_cmim w=25.8u l=25.8u

* enable
* 2 um keeps the switch under 20 kOhm at 0.7 V of gate drive, 0.5% of the string
xmen nbot EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring
cfb FB VSS 5f
cbot nbot VSS 2f
.ends weald_fbdiv
