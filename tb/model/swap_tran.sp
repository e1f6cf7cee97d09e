jalon-energy model: comparator delay against input slope and charge per swap, chopper held
* The comparator has its own input, so the transconductor stays at zero and the summing input
* shows only what each swap moves. The sine starts at its peak and steps amplitude at peaks.
.include @HEADER@
.include @NETLIST@
* the channel's blocks where the netlist holds the channel drawn and flat
@BLOCKS@
.options @OPTIONS@

Vdd vdd 0 {vdd}

* reference and bank as in the unit
Iref vdd iref 100n
Rref vdd iref 100meg
Cref vdd iref 0.5p
Xbias vdd 0 iref ib_gm_a ib_cmp_a ib_rec_a ib_gm_b ib_cmp_b ib_rec_b ib_gm_c ib_cmp_c ib_rec_c
+ ib_sum ib_iv bias_bank
XD4 ib_gm_b ib_gm_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD5 ib_cmp_b ib_cmp_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD6 ib_rec_b ib_rec_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD7 ib_gm_c ib_gm_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD8 ib_cmp_c ib_cmp_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD9 ib_rec_c ib_rec_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common mode and inputs through 50 kOhm
Vcm cm 0 1.5
Rcm cm vcm 50k
Xcvcm vcm 0 cap_cmim w=40u l=40u
Vg gsrc 0 1.5
Rg gsrc in_g 50k
Vamp amp 0 pwl(0 0.1 1.142857m 0.1 1.142867m 0.01 2.285714m 0.01 2.285724m 0.002 3.428571m 0.002
+ 3.428581m 0.0005)
Bk ksrc 0 v = 1.5 + v(amp)*cos(2*pi*875*time)
Rk ksrc in_k 50k

* chopper held in one phase
Vc c_src 0 0
Vcb cb_src 0 @VDD@
Rclk c_src clk 2k
Rclkb cb_src clkb 2k

* channel a with the comparator on its own input
Xchop vdd 0 clk clkb in_g vcm gp gn oa ob outa outb chopper
Xgm vdd 0 gp gn ib_gm_a oa ob gm
Xcmp vdd 0 in_k vcm ib_cmp_a q comparator
Xrec vdd 0 outa outb q clk clkb ib_rec_a vcm iout rectifier
Vs iout s_a 0

* summing mirror and IV converter
Xsum vdd 0 s_a s_b s_c isum ib_sum vcm sum_mirror
Xota vdd 0 vcm isum vout ib_iv iv_ota
Xrf 0 vout isum iv_feedback
Xload vout 0 cap_cmim w=25.8u l=25.8u
Xw_isum isum 0 cparasitic c=15f
Xw_vout vout 0 cparasitic c=10f
Xw_vcm vcm 0 cparasitic c=30f

.control
save v(ksrc) v(cm) v(q) v(vdd) i(vs)
tran 0.5u 4.5714m 0 0.5u
let vk = v(ksrc) - v(cm)
wrdata swap.dat vk v(q) v(vdd) i(vs)
.endc
.end
