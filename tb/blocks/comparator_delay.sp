comparator delay: 10 mV at 875 Hz on inp
.include circuits/comparator.spice

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Xdut vdd 0 inp inn ib q comparator

* 20 nA bias sink
Ib ib 0 20n

* channel input and vcm through 50 kOhm
Vsp sp 0 sin(1.5 10m 875)
Rsp sp inp 50k
Vsn sn 0 1.5
Rsn sn inn 50k

* rectifier switch drive
Xwire q 0 cparasitic c=20f
XPload qb q vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNload qb q 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

.control
save v(inp) v(inn) v(q) v(half)
tran 0.1u 3.5m 0 0.2u

* last full period, 2.357 ms to 3.5 ms
let vin = v(inp) - v(inn)
let vq = v(q) - v(half)
meas tran rise_s trig vin val=0 rise=1 td=2.357m targ vq val=0 rise=1 td=2.357m
meas tran fall_s trig vin val=0 fall=1 td=2.357m targ vq val=0 fall=1 td=2.357m
let rise_us = rise_s*1e6
let fall_us = fall_s*1e6
let delay_us = (rise_us + fall_us)/2 + abs(rise_us - fall_us)/2
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "delay_us = $&delay_us"
.endc
.end
