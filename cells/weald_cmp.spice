* weald_cmp
.subckt weald_cmp VDD VSS FB VREF CC DEC

* reference filter
* a copy of the FB network of weald_fbdiv, 3.2 MOhm with 0.9 pF at the gate and 2.2 pF
* behind a switch, so that both gates take the strobe's kickback with the same waveform
* the nmos stands in for the divider's enable pmos, and its width is set for zero offset
* at tt, where 0.6 um left -1.1 mV and no switch at all +2.3 mV
xrref VREF ref VSS rhigh w=0.5u l=122.8u b=7 m=1
xcrb ref VSS cap_cmim w=24.4u l=24.4u
xcrt ref reftop cap_cmim w=38.6u l=38.6u
xmrsw reftop VDD VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* clocked tail
* a small switch still takes the tail to VSS within 2 ns at the pair's few uA
xmtail tail CC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair
* 6 um2 gives 1.6 mV of threshold sigma per device, and the long channel keeps the
* current, and with it the precharge charge, near 2 uA a side
xminf dfb FB tail VSS sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xminr dref ref tail VSS sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* integration capacitors
* 10 fF lets the pair integrate longer before the latch nmos turns on, which cut the
* fast_hot sigma by a fifth against 5 fF and stays clear of the end of CC at slow_cold
xcdf dfb VSS cap_cmim w=2.6u l=2.6u
xcdr dref VSS cap_cmim w=2.6u l=2.6u

* regenerative latch
* the nmos offset reaches the input at about a third
* wider nmos cut the spread as well but gave the decision several mV of memory
* the pmos offset reaches it at a tenth and they stay small to save power
xmlnf outf outr dfb VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlnr outr outf dref VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlpf outf outr VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmlpr outr outf VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* precharge
xmpof outf CC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpor outr CC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpdf dfb CC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmpdr dref CC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output buffers
* equal inverters isolate outf and outr from the set-reset latch, whose gate load follows its state
* and would otherwise give the decision a memory of several mV
xmbfp high outf VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmbfn high outf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmbrp low outr VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmbrn low outr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* set-reset latch
* low sets DEC, high clears it
xmsp1 msp high VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmsp2 DEC decb msp VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmsn1 DEC high VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn2 DEC decb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmrp1 mrp low VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmrp2 decb DEC mrp VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmrn1 decb low VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmrn2 decb DEC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wiring
cref ref VSS 5f
creftop reftop VSS 2f
ctail tail VSS 1f
cdfb dfb VSS 1f
cdref dref VSS 1f
coutf outf VSS 1f
coutr outr VSS 1f
chigh high VSS 0.5f
clow low VSS 0.5f
cdecb decb VSS 0.5f
cdec DEC VSS 2f
.ends weald_cmp
