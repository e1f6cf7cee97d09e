Current-to-voltage stage, DC transfer against a forced isum

.include circuits/iv_ota.spice
.include circuits/iv_feedback.spice

Vdd vdd 0 {vdd}

* vcm through 50 kOhm, decoupled
Vcm vcm_src 0 1.5
Rcm vcm_src vcm 50k
Xcvcm vcm 0 cap_cmim w=20u l=20u

* 20 nA pulled out of the bias pin, as the bank does
Ib ib 0 20n

Xota vdd 0 vcm isum vout ib iv_ota
Xrf 0 vout isum iv_feedback
Xload vout 0 cap_cmim w=25.8u l=25.8u
Isum isum 0 0

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

.control
* The sweep runs to 200 nA so that vout reaches 480 mV with the lowest Rf, about 3 MOhm with
* bcs resistors at 85 C.
dc Isum 0 200n 1n
let vo = v(vout) - v(vcm)
let x = vector(length(vo))*1n
let err = v(isum) - v(vcm)
let isup = -i(vdd)

* line fit over 0 to 100 nA
let xs = x[0,100]
let ys = vo[0,100]
let mx = mean(xs)
let my = mean(ys)
let slope = mean((xs - mx)*(ys - my))/mean((xs - mx)*(xs - mx))
let icpt = my - slope*mx
let resid = ys - (icpt + slope*xs)
let span = ys[100] - ys[0]
let comp = 100*maximum(abs(resid))/span
let rt_mohm = slope*1e-6
let icpt_uv = icpt*1e6

* compression as the slope at the top against the slope at the bottom
let top = (vo[100] - vo[90])/(x[100] - x[90])
let bottom = (vo[10] - vo[0])/(x[10] - x[0])
let droop = 100*(1 - top/bottom)

meas dc isum_at_480mv_a find x when vo=0.48
meas dc error_at_480mv_v find err when vo=0.48
let off48_uv = error_at_480mv_v*1e6
let off0_uv = err[0]*1e6
let gain_db = db(abs((0.48 - vo[0])/(error_at_480mv_v - err[0])))
let isup0_na = isup[0]*1e9
let isup100_na = isup[100]*1e9
let vout100 = vo[100]

echo "transimpedance_mohm = $&rt_mohm"
echo "intercept_uv = $&icpt_uv"
echo "linearity_pct = $&comp"
echo "compression_pct = $&droop"
echo "vout_at_100na_v = $&vout100"
echo "offset_idle_uv = $&off0_uv"
echo "offset_480mv_uv = $&off48_uv"
echo "gain_large_signal_db = $&gain_db"
echo "supply_idle_na = $&isup0_na"
echo "supply_100na_na = $&isup100_na"
.endc
.end
