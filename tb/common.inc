* unit under test with its bench surroundings
.include circuits/energy_unit.spice
Xdut vdd 0 in_a in_b in_c vcm iref clk clkb vout energy_unit

* 100 nA reference with its 100 MOhm || 0.5 pF source impedance
Iref vdd iref 100n
Rref vdd iref 100meg
Cref vdd iref 0.5p

* filter bank common mode through its 50 kOhm output
Vcm cm 0 1.5
Rcm cm vcm 50k

* filter bank outputs
Ra sa in_a 50k
Rb sb in_b 50k
Rc sc in_c 50k

* detector load
Xload vout 0 cap_cmim w=25.8u l=25.8u

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

* chop clock, 4.096 kHz complementary phases from the chip's clock generator: drivers that
* follow vdd, 20 ns edges, 2 kOhm each
Vtick tick 0 pulse(0 1 0 20n 20n 122.0503u 244.1406u)
Bclk clk_src 0 v = v(vdd)*v(tick)
Bclkb clkb_src 0 v = v(vdd)*(1 - v(tick))
Rclk clk_src clk 2k
Rclkb clkb_src clkb 2k
