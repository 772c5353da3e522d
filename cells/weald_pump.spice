* weald_pump
.subckt weald_pump VIN VOUT VSS PHI PHIB

* stage capacitors
* 91.2 um square gives 12.5 pF at typical, 100 pF in all
xca1 a1 PHI cap_cmim w=91.2u l=91.2u
xcb1 b1 PHIB cap_cmim w=91.2u l=91.2u
xca2 a2 PHI cap_cmim w=91.2u l=91.2u
xcb2 b2 PHIB cap_cmim w=91.2u l=91.2u
xca3 a3 PHI cap_cmim w=91.2u l=91.2u
xcb3 b3 PHIB cap_cmim w=91.2u l=91.2u
xca4 a4 PHI cap_cmim w=91.2u l=91.2u
xcb4 b4 PHIB cap_cmim w=91.2u l=91.2u

* stage 1
* phib lags phi by a tenth of a period, so both switches of a type conduct backwards in each
* overlap. widths are a balance of forward drive against that loss, not a settling target.
xnina1 a1 b1 VIN VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ wider loses more in the both-high overlap
xninb1 b1 a1 VIN VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as nina1
xpouta1 a1 b1 s1 s1 sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wider loses more in the both-low overlap
xpoutb1 b1 a1 s1 s1 sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as pouta1

* stage 2
xnina2 a2 b2 s1 VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as stage 1
xninb2 b2 a2 s1 VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as stage 1
xpouta2 a2 b2 s2 s2 sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as stage 1
xpoutb2 b2 a2 s2 s2 sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as stage 1

* stage 3
xnina3 a3 b3 s2 VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as stage 1
xninb3 b3 a3 s2 VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as stage 1
xpouta3 a3 b3 s3 s3 sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as stage 1
xpoutb3 b3 a3 s3 s3 sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as stage 1

* stage 4
xnina4 a4 b4 s3 VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as stage 1
xninb4 b4 a4 s3 VSS sg13_lv_nmos w=14u l=0.35u ng=1 ad=4.76p as=4.76p pd=28.68u ps=28.68u $ as stage 1
xpouta4 a4 b4 VOUT VOUT sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as stage 1
xpoutb4 b4 a4 VOUT VOUT sg13_lv_pmos w=15u l=0.35u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ as stage 1

* wiring
ca1 a1 VSS 30f
cb1 b1 VSS 30f
ca2 a2 VSS 30f
cb2 b2 VSS 30f
ca3 a3 VSS 30f
cb3 b3 VSS 30f
ca4 a4 VSS 30f
cb4 b4 VSS 30f
cs1 s1 VSS 20f
cs2 s2 VSS 20f
cs3 s3 VSS 20f
.ends weald_pump
