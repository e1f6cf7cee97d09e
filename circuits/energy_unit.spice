* jalon-energy top level
.include bias_bank.spice
.include channel.spice
.include sum_mirror.spice
.include iv_ota.spice
.include iv_feedback.spice

.subckt energy_unit vdd vss in_a in_b in_c vcm iref clk clkb vout

* bias
Xbias vdd vss iref ib_gm_a ib_cmp_a ib_rec_a ib_gm_b ib_cmp_b ib_rec_b ib_gm_c ib_cmp_c ib_rec_c
+ ib_sum ib_iv bias_bank

* channels
Xch_a vdd vss in_a vcm clk clkb ib_gm_a ib_cmp_a ib_rec_a s_a q_a channel
Xch_b vdd vss in_b vcm clk clkb ib_gm_b ib_cmp_b ib_rec_b s_b q_b channel
Xch_c vdd vss in_c vcm clk clkb ib_gm_c ib_cmp_c ib_rec_c s_c q_c channel

* current to voltage
Xsum vdd vss s_a s_b s_c isum ib_sum vcm sum_mirror
Xota vdd vss vcm isum vout ib_iv iv_ota
Xrf vss vout isum iv_feedback

* vcm decoupling, 40 um square MIM against the 50 kOhm source and the chopper's charge
Xcvcm vcm vss cap_cmim w=40u l=40u

* estimated wire loads, bias and summing nets run across the unit
Xw_isum isum vss cparasitic c=15f
Xw_vout vout vss cparasitic c=10f
Xw_vcm vcm vss cparasitic c=30f
Xw_clk clk vss cparasitic c=20f
Xw_clkb clkb vss cparasitic c=20f
.ends energy_unit
