* bench surroundings
.include circuits/energy_unit.spice
Xdut vdd 0 in_a in_b in_c vcm iref clk clkb vout energy_unit
.options method=gear reltol=5e-5
