gm/ID sweep of one hv unit transistor

* nmos at vds = 1 V
XMn dn gn 0 0 sg13_hv_nmos w={width} l={length} as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vdn dn 0 1.0
Vgn gn 0 0

* pmos at vsd = 1 V, source at vdd
XMp dp gp vdd vdd sg13_hv_pmos w={width} l={length} as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vdd vdd 0 {vdd}
Vdp dp 0 {vdd-1.0}
Vgp gp 0 {vdd}

.control
dc Vgn 0 1.6 0.01
let idn = -i(Vdn)
wrdata nmos.dat v(gn) idn

dc Vgp 3.6 1.7 -0.01
let idp = i(Vdp)
let vsg = vdd - v(gp)
wrdata pmos.dat vsg idp
.endc
.end
