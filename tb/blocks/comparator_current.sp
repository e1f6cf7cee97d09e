comparator supply current with inp held at +20 mV, at -20 mV and at zero
.include circuits/comparator.spice

Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}
Xdut vdd 0 inp inn ib q comparator

* 20 nA bias sink, drawn from vdd through the bias diode
Ib ib 0 20n

* channel input and vcm through 50 kOhm
Vsp sp 0 1.52
Rsp sp inp 50k
Vsn sn 0 1.5
Rsn sn inn 50k

* rectifier switch drive, on its own supply
Xwire q 0 cparasitic c=20f
XPload qb q vddl vddl sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNload qb q 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

.control
save i(Vdd)
tran 0.1u 100u 0 0.5u
meas tran i_pos avg i(Vdd) from=50u to=100u
let idd_pos_na = -i_pos*1e9
echo "idd_pos_na = $&idd_pos_na"
set idd_pos = $&idd_pos_na

alter Vsp dc=1.48
tran 0.1u 100u 0 0.5u
meas tran i_neg avg i(Vdd) from=50u to=100u
let idd_neg_na = -i_neg*1e9
let idd_pos_na = $idd_pos
let idd_na = (idd_pos_na + idd_neg_na)/2 + abs(idd_pos_na - idd_neg_na)/2
echo "idd_neg_na = $&idd_neg_na"
echo "idd_na = $&idd_na"

* exactly balanced input, bounded by the level shift's tails
alter Vsp dc=1.5
tran 0.1u 100u 0 0.5u
meas tran i_bal avg i(Vdd) from=50u to=100u
let idd_bal_na = -i_bal*1e9
echo "idd_bal_na = $&idd_bal_na"
.endc
.end
