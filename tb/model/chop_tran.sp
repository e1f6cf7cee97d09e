jalon-energy model: chopped channel at fixed inputs, for the chopper residual
* Four segments of 1.5 chop periods: half a period settles and one whole period is measured.
* The comparator has its own input and sets the steering of each segment.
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

* common mode and inputs through 50 kOhm, 10 us steps at the segment starts
Vcm cm 0 1.5
Rcm cm vcm 50k
Xcvcm vcm 0 cap_cmim w=40u l=40u
Vg gsrc 0 pwl(0 1.6 366.21u 1.6 376.21u 1.5 1.09863m 1.5 1.10863m 1.4)
Rg gsrc in_g 50k
Vk ksrc 0 pwl(0 1.52 732.42u 1.52 742.42u 1.48)
Rk ksrc in_k 50k

* chop clock as the chip's clock generator drives it
Vtick tick 0 pulse(0 1 0 20n 20n 122.0503u 244.1406u)
Bclk clk_src 0 v = v(vdd)*v(tick)
Bclkb clkb_src 0 v = v(vdd)*(1 - v(tick))
Rclk clk_src clk 2k
Rclkb clkb_src clkb 2k
Xw_clk clk 0 cparasitic c=20f
Xw_clkb clkb 0 cparasitic c=20f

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
save v(gsrc) v(cm) i(vs)
tran 1u 1.465m 0 1u
let vg = v(gsrc) - v(cm)
wrdata chop.dat vg i(vs)
.endc
.end
