* channel under test with its bench surroundings in the unit
* The biases come from the real bias bank, whose 100 nA reference has its 100 MOhm || 0.5 pF source.
* iout flows into one summing-mirror input whose output is held at the output stage's common
* mode, with the other two inputs idle at their own 10 nA bias.
.include circuits/bias_bank.spice
.include circuits/sum_mirror.spice
Xdut vdd 0 in vcm clk clkb ib_gm ib_cmp ib_rec iout q channel

* bias bank, outputs of the other channels returned to vdd
Iref vdd iref 100n
Rref vdd iref 100meg
Cref vdd iref 0.5p
Xbias vdd 0 iref ib_gm ib_cmp ib_rec u1 u2 u3 u4 u5 u6 ib_sum u7 bias_bank
Vunused1 vdd u1 0
Vunused2 vdd u2 0
Vunused3 vdd u3 0
Vunused4 vdd u4 0
Vunused5 vdd u5 0
Vunused6 vdd u6 0
Vunused7 vdd u7 0

* filter bank output and common mode through 50 kOhm, vcm with the unit's 40 um MIM
Ra sa in 50k
Vcm cm 0 1.5
Rcm cm vcm 50k
Xcvcm vcm 0 cap_cmim w=40u l=40u

* summing input
Xsum vdd 0 iout s_b s_c isum ib_sum vcm sum_mirror
Visum isum 0 1.5

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

* chop clock, the unit's complementary 4.096 kHz phases, 20 ns edges through 2 kOhm
Vtick tick 0 pulse(0 1 0 20n 20n 122.0503u 244.1406u)
Bclk clk_src 0 v = v(vdd)*v(tick)
Bclkb clkb_src 0 v = v(vdd)*(1 - v(tick))
Rclk clk_src clk 2k
Rclkb clkb_src clkb 2k
