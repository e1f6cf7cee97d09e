comparator offset: +-15 mV triangle on inp, rising then falling
.include circuits/comparator.spice

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Xdut vdd 0 inp inn ib q comparator

* 20 nA bias sink
Ib ib 0 20n

* triangle and vcm through 50 kOhm
Vsp sp 0 pwl(0 1.485 1m 1.515 2m 1.485)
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
tran 0.1u 2m 0 0.5u

* trip points, input difference when q crosses vdd/2
let vin = v(inp) - v(inn)
let vq = v(q) - v(half)
meas tran t_rise when vq=0 rise=1
meas tran t_fall when vq=0 fall=1 td=1m
meas tran trip_rise find vin at=t_rise
meas tran trip_fall find vin at=t_fall
let trip_rise_mv = trip_rise*1e3
let trip_fall_mv = trip_fall*1e3
let offset_mv = (trip_rise_mv + trip_fall_mv)/2
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
