jalon-energy channel comparator delay: 10 mV at 875 Hz, the channel alone
* The input starts at its positive peak, so the operating point finds the comparator decided.
* Both inputs see the filter bank's 50 kOhm, and vcm has the 40 um MIM that decouples it in the unit.
* The biases come from the real bias bank, whose 100 nA reference has its 100 MOhm || 0.5 pF source.
* iout flows into one summing-mirror input held at vcm, as in the unit, with the other inputs idle at 10 nA.
* The chop clocks are the unit's complementary 4.096 kHz phases, drivers that follow vdd with 20 ns edges
* through 2 kOhm each, so their edges couple into the inputs as they do in the unit.
* The in and vcm columns are the filter bank's own voltages ahead of the 50 kOhm (sa and cm). At each chop
* edge the pins take a charge kick of a few ns that crosses zero near a crossing of the signal, and every
* such kick would count as an input crossing that the comparator missed.
.include circuits/bias_bank.spice
.include circuits/sum_mirror.spice

Vdd vdd 0 {vdd}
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

* input and common mode through the filter bank's output resistance
Bsa sa 0 v = 1.5 + 0.01*cos(2*pi*875*time)
Ra sa in 50k
Vcm cm 0 1.5
Rcm cm vcm 50k
Xcvcm vcm 0 cap_cmim w=40u l=40u

* summing input, its output held at the common mode of the output stage
Isb vdd s_b 10n
Isc vdd s_c 10n
Xsum vdd 0 iout s_b s_c isum ib_sum sum_mirror
Visum isum 0 1.5

* chop clocks
Vtick tick 0 pulse(0 1 0 20n 20n 122.0503u 244.1406u)
Bclk clk_src 0 v = v(vdd)*v(tick)
Bclkb clkb_src 0 v = v(vdd)*(1 - v(tick))
Rclk clk_src clk 2k
Rclkb clkb_src clkb 2k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 trtol=10 rshunt=1e13

.control
save v(sa) v(cm) v(in) v(vcm) v(q) v(vdd)
tran 0.2u 3.5m 0 0.5u
wrdata delay.dat v(sa) v(cm) v(q) v(vdd)
.endc
.end
