jalon-energy model: static chain of three channels with the steering forced, and its .noise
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

* comparator bias outputs into diodes, the comparators are left out
XDa ib_cmp_a ib_cmp_a vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDb ib_cmp_b ib_cmp_b vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDc ib_cmp_c ib_cmp_c vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* common mode and inputs through 50 kOhm
Vcm cm 0 1.5
Rcm cm vcm 50k
Xcvcm vcm 0 cap_cmim w=40u l=40u
Vsig sig 0 dc 1.5 ac 1
Ra sig in_a 50k
Rb sig in_b 50k
Rc sig in_c 50k

* chop phase and steering held by sources
Vc c_src 0 0
Vcb cb_src 0 @VDD@
Rclk c_src clk 2k
Rclkb cb_src clkb 2k
Vq q 0 @VDD@

* channel a
Xchop_a vdd 0 clk clkb in_a vcm gp_a gn_a oa_a ob_a outa_a outb_a chopper
Xgm_a vdd 0 gp_a gn_a ib_gm_a oa_a ob_a gm
Voa_a outa_a ra_a 0
Vob_a outb_a rb_a 0
Xrec_a vdd 0 ra_a rb_a q clk clkb ib_rec_a vcm iout_a rectifier
Vs_a iout_a s_a 0

* channel b
Xchop_b vdd 0 clk clkb in_b vcm gp_b gn_b oa_b ob_b outa_b outb_b chopper
Xgm_b vdd 0 gp_b gn_b ib_gm_b oa_b ob_b gm
Voa_b outa_b ra_b 0
Vob_b outb_b rb_b 0
Xrec_b vdd 0 ra_b rb_b q clk clkb ib_rec_b vcm iout_b rectifier
Vs_b iout_b s_b 0

* channel c
Xchop_c vdd 0 clk clkb in_c vcm gp_c gn_c oa_c ob_c outa_c outb_c chopper
Xgm_c vdd 0 gp_c gn_c ib_gm_c oa_c ob_c gm
Voa_c outa_c ra_c 0
Vob_c outb_c rb_c 0
Xrec_c vdd 0 ra_c rb_c q clk clkb ib_rec_c vcm iout_c rectifier
Vs_c iout_c s_c 0

* summing mirror and IV converter
Xsum vdd 0 s_a s_b s_c isum ib_sum vcm sum_mirror
Visum inn isum 0
Xota vdd 0 vcm inn vout ib_iv iv_ota
Xrf 0 vout inn iv_feedback
Xload vout 0 cap_cmim w=25.8u l=25.8u
Xw_isum inn 0 cparasitic c=15f
Xw_vout vout 0 cparasitic c=10f
Xw_vcm vcm 0 cparasitic c=30f

.control
* output noise at +20 mV with the steering settled, all three inputs driven
alter vq dc=@VDD@
alter vc dc=0
alter vcb dc=@VDD@
alter vsig dc=1.52
op
noise v(vout,vcm) Vsig dec 10 1 10meg
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum

* each steering state in each chop phase, with the current of the sink string that holds f,
* sb with c low and sa with c high
save all
save @n.xrec_a.xmsa2.nsg13_hv_nmos[ids] @n.xrec_b.xmsa2.nsg13_hv_nmos[ids] @n.xrec_c.xmsa2.nsg13_hv_nmos[ids]
save @n.xrec_a.xmsb2.nsg13_hv_nmos[ids] @n.xrec_b.xmsb2.nsg13_hv_nmos[ids] @n.xrec_c.xmsb2.nsg13_hv_nmos[ids]
alter vq dc=@VDD@
alter vc dc=0
alter vcb dc=@VDD@
dc Vsig 1.2 1.8 0.01
let vin = v(sig) - v(vcm)
let vo = v(vout) - v(vcm)
let fs_a = v(xrec_a.f) - v(s_a)
let stand_a = @n.xrec_a.xmsb2.nsg13_hv_nmos[ids]
let stand_b = @n.xrec_b.xmsb2.nsg13_hv_nmos[ids]
let stand_c = @n.xrec_c.xmsb2.nsg13_hv_nmos[ids]
wrdata chain_qhigh_c0.dat vin i(voa_a) i(vob_a) i(vs_a) i(voa_b) i(vob_b) i(vs_b) i(voa_c) i(vob_c) i(vs_c) i(visum) vo fs_a stand_a stand_b stand_c

alter vq dc=@VDD@
alter vc dc=@VDD@
alter vcb dc=0
dc Vsig 1.2 1.8 0.01
let vin = v(sig) - v(vcm)
let vo = v(vout) - v(vcm)
let fs_a = v(xrec_a.f) - v(s_a)
let stand_a = @n.xrec_a.xmsa2.nsg13_hv_nmos[ids]
let stand_b = @n.xrec_b.xmsa2.nsg13_hv_nmos[ids]
let stand_c = @n.xrec_c.xmsa2.nsg13_hv_nmos[ids]
wrdata chain_qhigh_c1.dat vin i(voa_a) i(vob_a) i(vs_a) i(voa_b) i(vob_b) i(vs_b) i(voa_c) i(vob_c) i(vs_c) i(visum) vo fs_a stand_a stand_b stand_c

alter vq dc=0
alter vc dc=0
alter vcb dc=@VDD@
dc Vsig 1.2 1.8 0.01
let vin = v(sig) - v(vcm)
let vo = v(vout) - v(vcm)
let fs_a = v(xrec_a.f) - v(s_a)
let stand_a = @n.xrec_a.xmsb2.nsg13_hv_nmos[ids]
let stand_b = @n.xrec_b.xmsb2.nsg13_hv_nmos[ids]
let stand_c = @n.xrec_c.xmsb2.nsg13_hv_nmos[ids]
wrdata chain_qlow_c0.dat vin i(voa_a) i(vob_a) i(vs_a) i(voa_b) i(vob_b) i(vs_b) i(voa_c) i(vob_c) i(vs_c) i(visum) vo fs_a stand_a stand_b stand_c

alter vq dc=0
alter vc dc=@VDD@
alter vcb dc=0
dc Vsig 1.2 1.8 0.01
let vin = v(sig) - v(vcm)
let vo = v(vout) - v(vcm)
let fs_a = v(xrec_a.f) - v(s_a)
let stand_a = @n.xrec_a.xmsa2.nsg13_hv_nmos[ids]
let stand_b = @n.xrec_b.xmsa2.nsg13_hv_nmos[ids]
let stand_c = @n.xrec_c.xmsa2.nsg13_hv_nmos[ids]
wrdata chain_qlow_c1.dat vin i(voa_a) i(vob_a) i(vs_a) i(voa_b) i(vob_b) i(vs_b) i(voa_c) i(vob_c) i(vs_c) i(visum) vo fs_a stand_a stand_b stand_c

.endc
.end
