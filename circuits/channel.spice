* one rectifier channel: chopped transconductor, comparator and pass-switch rectifier
.include chopper.spice
.include gm.spice
.include comparator.spice
.include rectifier.spice

.subckt channel vdd vss in vcm clk clkb ib_gm ib_cmp ib_rec iout q
Xchop vdd vss clk clkb in vcm gp gn oa ob outa outb chopper
Xgm vdd vss gp gn ib_gm oa ob gm
Xcmp vdd vss in vcm ib_cmp q comparator
Xrec vdd vss outa outb q clk clkb ib_rec vcm iout rectifier
.ends channel
