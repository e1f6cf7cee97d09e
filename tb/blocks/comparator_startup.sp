comparator start-up: supply ramp in 10 us with inp at +20 mV, then at -20 mV
.include circuits/comparator.spice

Vdd vdd 0 pwl(0 0 10u {vdd})
Vhalf half 0 {vdd/2}
Xdut vdd 0 inp inn ib q comparator

* 20 nA bias sink
Ib ib 0 20n

* channel input and vcm through 50 kOhm
Vsp sp 0 1.52
Rsp sp inp 50k
Vsn sn 0 1.5
Rsn sn inn 50k

* rectifier switch drive
Xwire q 0 cparasitic c=20f
XPload qb q vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNload qb q 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

.control
save v(q) v(half) @n.xdut.xpbtail_4.nsg13_hv_pmos[ids]

* last sample with q on the wrong side of vdd/2, counted from the ramp's end
tran 0.05u 200u 0 0.2u
let vq = v(q) - v(half)
let t_pos = vecmax(time * (vq lt 0))
let ibuf = @n.xdut.xpbtail_4.nsg13_hv_pmos[ids]
meas tran ibuf_pos avg ibuf from=150u to=200u
meas tran q_pos avg v(q) from=150u to=200u
let ibuf_pos_na = abs(ibuf_pos)*1e9
let time_pos_us = (t_pos - 10u)*1e6
echo "q_pos = $&q_pos"
echo "ibuf_pos_na = $&ibuf_pos_na"
echo "time_pos_us = $&time_pos_us"
set time_pos = $&time_pos_us

alter Vsp dc=1.48
tran 0.05u 200u 0 0.2u
let vq = v(q) - v(half)
let t_neg = vecmax(time * (vq gt 0))
let ibuf = @n.xdut.xpbtail_4.nsg13_hv_pmos[ids]
meas tran ibuf_neg avg ibuf from=150u to=200u
meas tran q_neg avg v(q) from=150u to=200u
let ibuf_neg_na = abs(ibuf_neg)*1e9

let time_pos_us = $time_pos
let time_neg_us = (t_neg - 10u)*1e6
let time_us = (time_pos_us + time_neg_us)/2 + abs(time_pos_us - time_neg_us)/2
echo "q_neg = $&q_neg"
echo "ibuf_neg_na = $&ibuf_neg_na"
echo "time_neg_us = $&time_neg_us"
echo "time_us = $&time_us"
.endc
.end
