* weald_pump
.subckt weald_pump VIN VOUT VSS PHI PHIB

* input limit
* a 10 kOhm rhigh feeds the first stage. at slow_cold it settles in about 0.2 us of the 1.7 us half
* period, but at fast_hot and 0.60 V it caps the refill, so VOUT rises slower in a dark start and
* passes the OV trip by less before OV acts.
xrin VIN s0 VSS rhigh w=2u l=14.4u b=0 m=1

* stage capacitors
* 89.8 um square, 12.1 pF at typical, 100 pF in all with the gate capacitors
xca1 a1 PHI cap_cmim w=89.8u l=89.8u
xcb1 b1 PHIB cap_cmim w=89.8u l=89.8u
xca2 a2 PHI cap_cmim w=89.8u l=89.8u
xcb2 b2 PHIB cap_cmim w=89.8u l=89.8u
xca3 a3 PHI cap_cmim w=89.8u l=89.8u
xcb3 b3 PHIB cap_cmim w=89.8u l=89.8u
xca4 a4 PHI cap_cmim w=89.8u l=89.8u
xcb4 b4 PHIB cap_cmim w=89.8u l=89.8u

* input switch gates
* each input switch gate is a small copy of the other branch's node, held off by a kill nmos
* from its own node. PHIB lags PHI by a tenth of a period, so an input switch that followed the
* other node directly stayed on while its own node was already high and returned charge to the
* stage input.
xcga1 ga1 PHIB cap_cmim w=16u l=16u
xcgb1 gb1 PHI cap_cmim w=16u l=16u
xcga2 ga2 PHIB cap_cmim w=16u l=16u
xcgb2 gb2 PHI cap_cmim w=16u l=16u
xcga3 ga3 PHIB cap_cmim w=16u l=16u
xcgb3 gb3 PHI cap_cmim w=16u l=16u
xcga4 ga4 PHIB cap_cmim w=16u l=16u
xcgb4 gb4 PHI cap_cmim w=16u l=16u

* stage 1
xnina1 a1 ga1 s0 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ swing of the 0.38 pF gate is about nine tenths of the input
xpouta1 a1 b1 s1 s1 sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ current still rose at 60u in the slow_cold sweep, in 10u fingers because wider ones misbehave in the model
xnkilla1 ga1 a1 s0 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ empties the gate capacitor within the phase edge
xninb1 b1 gb1 s0 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as nina1
xpoutb1 b1 a1 s1 s1 sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as pouta1
xnkillb1 gb1 b1 s0 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as nkilla1

* stage 2
xnina2 a2 ga2 s1 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xpouta2 a2 b2 s2 s2 sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xnkilla2 ga2 a2 s1 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as stage 1
xninb2 b2 gb2 s1 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xpoutb2 b2 a2 s2 s2 sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xnkillb2 gb2 b2 s1 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as stage 1

* stage 3
xnina3 a3 ga3 s2 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xpouta3 a3 b3 s3 s3 sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xnkilla3 ga3 a3 s2 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as stage 1
xninb3 b3 gb3 s2 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xpoutb3 b3 a3 s3 s3 sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xnkillb3 gb3 b3 s2 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as stage 1

* stage 4
xnina4 a4 ga4 s3 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xpouta4 a4 b4 VOUT VOUT sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xnkilla4 ga4 a4 s3 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as stage 1
xninb4 b4 gb4 s3 VSS sg13_lv_nmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xpoutb4 b4 a4 VOUT VOUT sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as stage 1
xnkillb4 gb4 b4 s3 VSS sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as stage 1

* wiring
ca1 a1 VSS 30f
cb1 b1 VSS 30f
ca2 a2 VSS 30f
cb2 b2 VSS 30f
ca3 a3 VSS 30f
cb3 b3 VSS 30f
ca4 a4 VSS 30f
cb4 b4 VSS 30f
cga1 ga1 VSS 10f
cgb1 gb1 VSS 10f
cga2 ga2 VSS 10f
cgb2 gb2 VSS 10f
cga3 ga3 VSS 10f
cgb3 gb3 VSS 10f
cga4 ga4 VSS 10f
cgb4 gb4 VSS 10f
cs0 s0 VSS 20f
cs1 s1 VSS 20f
cs2 s2 VSS 20f
cs3 s3 VSS 20f
.ends weald_pump
