* top level
.include sum_mirror.spice

.subckt energy_unit vdd vss in_a in_b in_c vcm iref clk clkb vout
Xsum vdd vss s_a s_b s_c isum ib_sum vcm sum_mirror
.ends energy_unit
