* gm: transfer, offset, common-mode error and output resistance
.include circuits/gm.spice
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

Vdd vdd 0 {vdd}
Vcm cm 0 1.5
Vin sig 0 1.5
Rcm cm inn 50k
Rin sig inp 50k
Ib ib 0 20n
Vouta outa 0 0.6
Voutb outb 0 0.6

Xgm vdd 0 inp inn ib outa outb gm

.control
* transfer through the 50 kOhm sources
dc Vin 1.35 1.65 1m
let v = v(sig) - 1.5
let ia = i(Vouta)
let ib2 = i(Voutb)
let diff = ib2 - ia
let cm = (ia + ib2) / 2
let k0 = 150
let slope = (diff[k0 + 5] - diff[k0 - 5]) / (v[k0 + 5] - v[k0 - 5])
let r_eff = 4 / slope
let lin_pos = slope * 0.15
let comp_pos = 1 - diff[300] / lin_pos
let comp_neg = 1 - diff[0] / (-lin_pos)
let i_150 = diff[300] / 4
let e_a0 = ia[k0] + diff[k0] / 2
let e_b0 = ib2[k0] - diff[k0] / 2
let e_a150 = ia[300] + diff[300] / 2
let e_cm_max = maximum(abs(cm))
echo "r_eff_ohm = $&r_eff" 
echo "i_150mv_a = $&i_150"
echo "compression_pos = $&comp_pos"
echo "compression_neg = $&comp_neg"
echo "e_a_zero_a = $&e_a0"
echo "e_b_zero_a = $&e_b0"
echo "e_cm_max_a = $&e_cm_max"

* systematic offset by interpolation around zero
let k1 = 149
let offset = (v[k1] - diff[k1] * (v[k1 + 2] - v[k1]) / (diff[k1 + 2] - diff[k1])) * 1000
echo "offset_mv = $&offset"

* output resistance over the summing input window
alter Vin dc=1.5
dc Vouta 0.3 1.3 10m
let io = i(Vouta)
let ro_lo = 0.2 / (io[20] - io[40])
let ro_hi = 0.2 / (io[60] - io[80])
let span_na = (maximum(io) - minimum(io))
echo "ro_at_0v4_ohm = $&ro_lo"
echo "ro_at_0v8_ohm = $&ro_hi"
echo "ia_span_0v3_1v3 = $&span_na"
.endc
.end
