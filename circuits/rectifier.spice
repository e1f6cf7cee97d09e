* pass-switch rectifier with flip mirror

.subckt rectifier vdd vss outa outb q ib iout

* bias diode, 10 nA a unit
XMbias1 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2 units take the 20 nA
XMbias2 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMrep_src vg ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1 unit, 10 nA: above the transconductor's standing error, so F never fills

* replica of the summing input at the standing current, 10 nA as the quiet summing input
XMrep_cg vg vg rep vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of Mcg
XMrep_ina rep rep Mrep_in_0_1 vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ string of 2 x 1/10 um, the W/L of the summing input's two strings of 2 x 0.5/10 um
XMrep_inb Mrep_in_0_1 rep vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standing current out of the flip input
XMstanda f rep Mstand_0_1 vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 nA, drain near rep, string as the replica
XMstandb Mstand_0_1 rep vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* flip mirror
XMcg fd vg f vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ common gate, f tracks the summing input
XMflip_in fd fd vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1, 10 to 60 nA, one 4/10 um unit a side
XMflip_out iout fd vdd vdd sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy

* switch drive
XMinv_p qb q vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMinv_n qb q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* pass switches, each node has one switch on q and its twin on qb
XMsw_bs outb q iout vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, charge cancels with twin
XMsw_af outa q f vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw_as outa qb iout vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw_bf outb qb f vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends rectifier
