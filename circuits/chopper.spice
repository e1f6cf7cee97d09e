* input and output chopper of the transconductor

.subckt chopper vdd vss c cb in vcm gp gn oa ob outa outb

* isolation from the comparator's pins
* The switches reach in and vcm through one long NMOS each, held on from vdd (0.21 to 0.28 MOhm at
* tt for inputs of 1.5 to 1.65 V, 0.38 to 0.70 MOhm at slow_cold), so their channel charge lands on
* the transconductor's gates and not on the comparator's input, which it would otherwise kick by
* about 1.5 mV at every edge. They carry no DC current. rhigh segments here stopped ngspice at the
* comparator's decisions (design notes).
XMri in vdd ri vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, on, no DC current
XMrc vcm vdd rc vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* c low: gp = in, gn = vcm
XMt1n ri cb gp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gates draw no DC
XMt1p ri c gp vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2n rc cb gn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2p rc c gn vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* c high: gp = vcm, gn = in
XMt3n ri c gn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3p ri cb gn vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4n rc c gp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4p rc cb gp vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output switches, c low: outa = oa, outb = ob; c high: crossed
XMo1 oa cb outa vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, as the rectifier's pass switches
XMo2 ob cb outb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3 oa c outb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4 ob c outa vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends chopper
