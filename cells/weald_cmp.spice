* weald_cmp
.subckt weald_cmp VDD VSS FB VREF CC DEC

* reference filter
* VREF sees the same 1.6 MOhm and 3.3 pF as FB does from weald_fbdiv, so the common-mode
* kickback moves both gates alike and leaves no difference at the moment of decision
xrref VREF ref VSS rhigh w=0.5u l=122.8u b=3 m=1
xcref ref VSS cap_cmim w=47.2u l=47.2u

* clocked tail
* small, because even a weak switch leaves the tail near VSS at the pair's few hundred nA
xmtail tail CC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair
* 6 um2 gives 1.6 mV of threshold sigma per device, and the narrow channel keeps the pair
* near weak inversion, where its gain over the latch threshold is highest
xminf dfb FB tail VSS sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xminr dref ref tail VSS sg13_lv_nmos w=1u l=6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* integration capacitors
* the pair's channel charge would otherwise pull dfb and dref down before the latch sees
* their difference, and the latch nmos offset would reach the input at half its size
xcdf dfb VSS cap_cmim w=1.8u l=1.8u
xcdr dref VSS cap_cmim w=1.8u l=1.8u

* regenerative latch
* the nmos offset reaches the input at about a third, so 2 um2 adds 1 mV of sigma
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
