* rectifier: iout against v with fixed steering, pedestal, symmetry and F - S
.include circuits/gm.spice
.include circuits/rectifier.spice
.include circuits/sum_mirror.spice
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

Vdd vdd 0 {vdd}
Vcm cm 0 1.5
Vin sig 0 1.5
Rcm cm inn 50k
Rin sig inp 50k
Ibgm ibgm 0 20n
Ibrec ibrec 0 20n
Ibsum ibsum 0 20n
Vq q 0 {vdd}
Visum isum 0 1.5
Vsense iout s_a 0

* chop phase held with c low, sb on f and sa on iout
Vc c 0 0
Vcb cb 0 {vdd}

Xgm vdd 0 inp inn ibgm outa outb gm
Xrec vdd 0 outa outb q c cb ibrec cm iout rectifier
Xsum vdd 0 s_a s_b s_c isum ibsum cm sum_mirror

.control
* q high selects outb
dc Vin 1.35 1.65 5m
let ih = i(Vsense)
let vh = v(sig) - 1.5
let fs_h = v(xrec.f) - v(s_a)
let ish = -i(Visum)
let ped_h = ih[30]
let pos = ih[60] - ih[30]
let fs0 = fs_h[30]
let isum_rest = ish[30]
let lin10 = (ih[32] - ih[30]) / pos * 15
let lin50 = (ih[40] - ih[30]) / pos * 3
echo "iout_pedestal_qhigh_a = $&ped_h"
echo "iout_pos150_a = $&pos"
echo "f_minus_s_rest_v = $&fs0"
echo "isum_residue_a = $&isum_rest"
echo "rel_10mv = $&lin10"
echo "rel_50mv = $&lin50"

* q low selects outa
alter Vq dc=0
dc Vin 1.35 1.65 5m
let il = i(Vsense)

* pedestal and symmetry
let ped_l = il[30]
let neg = il[0] - il[30]
let sym = (dc1.pos - neg) / (dc1.pos + neg)
let gain = (dc1.pos + neg) / 0.3
echo "iout_pedestal_qlow_a = $&ped_l"
echo "iout_neg150_a = $&neg"
echo "symmetry = $&sym"
echo "gain_s = $&gain"
.endc
.end
