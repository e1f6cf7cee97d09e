* summing mirror: ratio and pedestal residue
.include circuits/sum_mirror.spice
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

Vdd vdd 0 {vdd}
Ib ib 0 20n
* each input at rest carries only its own 10 nA bias
Ia 0 s_a 0
Visum isum 0 1.5

Xsum vdd 0 s_a s_b s_c isum ib isum sum_mirror

.control
* residue at rest, positive when the mirrors sink more than the pedestal source gives
op
let residue = -i(Visum)
echo "residue_a = $&residue"
echo "s_rest_v = $&v(s_a)"

* ratio from 10 to 70 nA on one input, its own bias included
dc Ia 0 60n 1n
let isink = -i(Visum)
let ratio_small = (isink[8] - isink[0]) / 8n
let ratio_large = (isink[60] - isink[52]) / 8n
let s_top = v(s_a)[60]
echo "ratio_10n = $&ratio_small"
echo "ratio_70n = $&ratio_large"
echo "s_70n_v = $&s_top"

* output compliance of the joined node
alter Ia dc=60n
dc Visum 1.2 1.8 10m
let ro = 0.6 / (i(Visum)[0] - i(Visum)[60])
echo "isum_ro_ohm = $&ro"
.endc
.end
