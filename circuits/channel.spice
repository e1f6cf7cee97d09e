* one rectifier channel: transconductor, comparator and pass-switch rectifier
.include gm.spice
.include comparator.spice
.include rectifier.spice

.subckt channel vdd vss in vcm ib_gm ib_cmp ib_rec iout q
Xgm vdd vss in vcm ib_gm outa outb gm
Xcmp vdd vss in vcm ib_cmp q comparator
Xrec vdd vss outa outb q ib_rec iout rectifier
.ends channel
