chopper: differential output current of one transconductor in each clock phase
* in sits 20 mV above vcm, well inside the transconductor's linear range and far above the
* switches' charge injection, so each phase shows a clear sign. Both come through 50 kOhm, the
* filter bank's output resistance. outa and outb are held at 0.6 V, near the rest level of the
* summing inputs, so the output current is read without a rectifier. c and cb are driven as the
* chip's clock generator drives them: complementary, 0 to vdd, 8.192 kHz, 20 ns edges, 2 kOhm.
* The first of four chop periods is left for settling and the other three are averaged.
.include circuits/chopper.spice
.include circuits/gm.spice
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

Vdd vdd 0 {vdd}
Vcm cm 0 1.5
Vin sig 0 1.52
Rcm cm vcm 50k
Rin sig in 50k
Ib ib 0 20n
Vouta outa 0 0.6
Voutb outb 0 0.6

* chop clocks, c rising at 10 ns
Vc c_src 0 pulse(0 {vdd} 0 20n 20n 61.0152u 122.0703u)
Vcb cb_src 0 pulse({vdd} 0 0 20n 20n 61.0152u 122.0703u)
Rc c_src c 2k
Rcb cb_src cb 2k

Xchop vdd 0 c cb in vcm gp gn oa ob outa outb chopper
Xgm vdd 0 gp gn ib oa ob gm

.control
save i(Vouta) i(Voutb)
tran 0.1u 490u 0 0.5u

* The output chopper restores the sign that the input chopper turned, so a working chopper
* gives the same sign in both phases. A chopper that does not swap gives opposite signs, and
* one that swaps only one side gives almost nothing in one phase.
let idiff = (i(Voutb) - i(Vouta))*1e9
let period = 1/8192
let c_high_na = 0
let c_low_na = 0
foreach k 1 2 3
  let start = $k*period + 10e-9
  let middle = start + period/2
  let stop = start + period
  meas tran high_part avg idiff from=$&start to=$&middle
  meas tran low_part avg idiff from=$&middle to=$&stop
  let c_high_na = c_high_na + high_part/3
  let c_low_na = c_low_na + low_part/3
end
let sign_c_high = (c_high_na gt 0) - (c_high_na lt 0)
let sign_c_low = (c_low_na gt 0) - (c_low_na lt 0)
let mean_na = (c_high_na + c_low_na)/2
let phase_ratio = c_high_na/c_low_na
echo "idiff_c_low_na = $&c_low_na"
echo "idiff_c_high_na = $&c_high_na"
echo "sign_c_low = $&sign_c_low"
echo "sign_c_high = $&sign_c_high"
echo "phase_ratio = $&phase_ratio"
echo "idiff_mean_na = $&mean_na"
.endc
.end
