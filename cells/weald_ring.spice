* weald_ring
.subckt weald_ring VIN VSS STOP PHI PHIB

* ring, five stages, the first a nor with STOP
* ring and buffers sit at 0.35u, where both types give about their most current per width at slow_cold
xpstop ring1s STOP VIN VIN sg13_lv_pmos w=6u l=0.35u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ doubled so the series pair matches one stage
xpring1 ring1 ring5 ring1s VIN sg13_lv_pmos w=6u l=0.35u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ doubled so the series pair matches one stage
xnring1 ring1 ring5 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a tenth of the pmos, the nmos being 5 to 22 times stronger
xnstop ring1 STOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum length for its high threshold, 0.5u holds ring1 low
xpring2 ring2 ring1 VIN VIN sg13_lv_pmos w=3u l=0.35u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ charges the 30 fF timing cap in about a tenth of a period
xnring2 ring2 ring1 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a tenth of the pmos
xpring3 ring3 ring2 VIN VIN sg13_lv_pmos w=3u l=0.35u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as ring2
xnring3 ring3 ring2 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as ring2
xpring4 ring4 ring3 VIN VIN sg13_lv_pmos w=3u l=0.35u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as ring2
xnring4 ring4 ring3 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as ring2
xpring5 ring5 ring4 VIN VIN sg13_lv_pmos w=3u l=0.35u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as ring2
xnring5 ring5 ring4 VSS VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as ring2

* ring timing
* the stage delay is set by a fixed mim load, like the phase drivers' own, so the ring
* and its buffers speed up alike over corners and PHI keeps its full swing
xcring1 ring1 VSS cap_cmim w=4.47u l=4.47u
xcring2 ring2 VSS cap_cmim w=4.47u l=4.47u
xcring3 ring3 VSS cap_cmim w=4.47u l=4.47u
xcring4 ring4 VSS cap_cmim w=4.47u l=4.47u
xcring5 ring5 VSS cap_cmim w=4.47u l=4.47u

* phi buffer
xpphi1 phi1 ring3 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ taper of 6 from the ring
xnphi1 phi1 ring3 VSS VSS sg13_lv_nmos w=1u l=0.35u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a tenth of the pmos
xpphi2 phi2 phi1 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ taper of 6
xnphi2 phi2 phi1 VSS VSS sg13_lv_nmos w=6u l=0.35u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ a tenth of the pmos
xpphi3 phi3 phi2 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 m=30 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ taper of 5
xnphi3 phi3 phi2 VSS VSS sg13_lv_nmos w=10u l=0.35u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ a tenth of the pmos
xpphi4 PHI phi3 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 m=150 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 1.5 mm charges 51 pF in about 0.7 us at slow_cold, 0.35 V
xnphi4 PHI phi3 VSS VSS sg13_lv_nmos w=10u l=0.35u ng=1 m=15 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ a tenth of the pmos

* phib buffer, from the next ring node
xpphib1 phib1 ring4 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as phi
xnphib1 phib1 ring4 VSS VSS sg13_lv_nmos w=1u l=0.35u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as phi
xpphib2 phib2 phib1 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as phi
xnphib2 phib2 phib1 VSS VSS sg13_lv_nmos w=6u l=0.35u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ as phi
xpphib3 phib3 phib2 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 m=30 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as phi
xnphib3 phib3 phib2 VSS VSS sg13_lv_nmos w=10u l=0.35u ng=1 m=3 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as phi
xpphib4 PHIB phib3 VIN VIN sg13_lv_pmos w=10u l=0.35u ng=1 m=150 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as phi
xnphib4 PHIB phib3 VSS VSS sg13_lv_nmos w=10u l=0.35u ng=1 m=15 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ as phi

* wiring
cring1 ring1 VSS 2f
cring2 ring2 VSS 2f
cring3 ring3 VSS 2f
cring4 ring4 VSS 2f
cring5 ring5 VSS 2f
cphi1 phi1 VSS 4f
cphi2 phi2 VSS 8f
cphi3 phi3 VSS 12f
cphib1 phib1 VSS 4f
cphib2 phib2 VSS 8f
cphib3 phib3 VSS 12f
.ends weald_ring
