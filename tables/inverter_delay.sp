delay of one hv inverter against its load

XMp out in vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn out in 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cl out 0 {load}
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)

.options method=gear reltol=1e-4
.control
tran 10p 45n
let half = v(vdd)[0]/2
meas tran fall_ps trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran rise_ps trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
let fall = fall_ps*1e12
let rise = rise_ps*1e12
echo "fall_ps = $&fall"
echo "rise_ps = $&rise"
.endc
.end
