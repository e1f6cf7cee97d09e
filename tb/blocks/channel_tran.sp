* channel: rectified mean of a sine against the static transfer
.include circuits/channel.spice
.include circuits/sum_mirror.spice
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

Vdd vdd 0 {vdd}
Vcm cm 0 1.5
Vin sig 0 dc 1.5 sin(1.5 10m 875 0 0 90)
Rcm cm vcm 50k
Rin sig in 50k
Ibgm ibgm 0 20n
Ibcmp ibcmp 0 20n
Ibrec ibrec 0 20n
Ibsum ibsum 0 20n
Visum isum 0 1.5
Vsense iout s_a 0
Xcvcm vcm 0 cap_cmim w=20u l=20u

* chop clock as the unit's, c low at the operating points
Vtick tick 0 pulse(0 1 0 20n 20n 122.0503u 244.1406u)
Bclk clk_src 0 v = v(vdd)*v(tick)
Bclkb clkb_src 0 v = v(vdd)*(1 - v(tick))
Rclk clk_src clk 2k
Rclkb clkb_src clkb 2k

Xch vdd 0 in vcm clk clkb ibgm ibcmp ibrec iout q channel
Xsum vdd 0 s_a s_b s_c isum ibsum vcm sum_mirror

.control
* amplitude, keep equal to the sine above
let amp = 0.01

* static transfer at +-amp and +-2 amp, never near zero, where the comparator would
* sit metastable in the operating point
let a = 1.5 + amp
alter Vin dc=$&a
op
let ip = i(Vsense)
let a = 1.5 - amp
alter Vin dc=$&a
op
let in2 = i(Vsense)
let a = 1.5 + 2 * amp
alter Vin dc=$&a
op
let iu = i(Vsense)
let a = 1.5 - 2 * amp
alter Vin dc=$&a
op
let double = op3.iu + i(Vsense)
let g = (double - op1.ip - op2.in2) / 2 / const.amp
let p = (op1.ip + op2.in2) / 2 - g * const.amp
echo "pedestal_a = $&p"
echo "static_gain_s = $&g"

* start the sine at its peak so that the comparator is decided at t = 0
tran 0.5u 3.4286m 0 0.5u
meas tran imean avg i(Vsense) from=1.1429m to=3.4286m
let fs = v(xch.xrec.f) - v(s_a)
meas tran fs_max max fs from=1.1429m to=3.4286m
meas tran fs_min min fs from=1.1429m to=3.4286m
let err = (imean - op4.p) / (op4.g * const.amp * 2 / pi) - 1
echo "mean_a = $&imean"
echo "mean_error = $&err"
echo "f_minus_s_max = $&fs_max"
echo "f_minus_s_min = $&fs_min"
.endc
.end
