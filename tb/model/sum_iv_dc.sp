jalon-energy model: summing mirror ratios, pedestal source and IV transimpedance
.include @HEADER@
.include @NETLIST@
.options @OPTIONS@

Vdd vdd 0 {vdd}

* reference and bank as in the unit
Iref vdd iref 100n
Rref vdd iref 100meg
Cref vdd iref 0.5p
Xbias vdd 0 iref ib_gm_a ib_cmp_a ib_rec_a ib_gm_b ib_cmp_b ib_rec_b ib_gm_c ib_cmp_c ib_rec_c
+ ib_sum ib_iv bias_bank

* channel bias outputs into diodes
XD1 ib_gm_a ib_gm_a vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2 ib_cmp_a ib_cmp_a vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 ib_rec_a ib_rec_a vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4 ib_gm_b ib_gm_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD5 ib_cmp_b ib_cmp_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD6 ib_rec_b ib_rec_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD7 ib_gm_c ib_gm_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD8 ib_cmp_c ib_cmp_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD9 ib_rec_c ib_rec_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common mode through 50 kOhm
Vcm cm 0 1.5
Rcm cm vcm 50k
Xcvcm vcm 0 cap_cmim w=40u l=40u

* rectifier outputs as current sources, at rest zero since each input carries its own bias
Ia 0 s_a 0
Ib 0 s_b 0
Ic 0 s_c 0

Xsum vdd 0 s_a s_b s_c isum ib_sum vcm sum_mirror
Visum inn isum 0
Iiv inn 0 dc 0 ac 1
Xota vdd 0 vcm inn vout ib_iv iv_ota
Xrf 0 vout inn iv_feedback
Xload vout 0 cap_cmim w=25.8u l=25.8u
Xw_isum inn 0 cparasitic c=15f
Xw_vout vout 0 cparasitic c=10f
Xw_vcm vcm 0 cparasitic c=30f

.control
* each summing input swept with the others at rest
* Start 8 nA below rest, not at -10 nA, where the input's own bias runs out and the source
* would pull s below ground.
dc Ia -8n 72n 2n
wrdata sum_a.dat i(visum) v(s_a)
dc Ib -8n 72n 2n
wrdata sum_b.dat i(visum) v(s_b)
dc Ic -8n 72n 2n
wrdata sum_c.dat i(visum) v(s_c)

* transimpedance, extra current pulled out of the inverting input
dc Iiv 0 300n 5n
let vo = v(vout) - v(vcm)
wrdata iv.dat i(visum) vo

* closed-loop band
ac dec 20 10 100meg
let zt = abs(v(vout))
wrdata iv_ac.dat zt
.endc
.end
