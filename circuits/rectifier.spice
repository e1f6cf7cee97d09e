* pass-switch rectifier with flip mirror

.subckt rectifier vdd vss outa outb q ib iout

* bias diode, 2 nA a unit
XMbias1 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 units take the 20 nA
XMbias2 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias3 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias4 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias5 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias6 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias7 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias8 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias9 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbias10 ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep_src1 vg ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 units, 10 nA: above the transconductor's standing error, so F never fills
XMrep_src2 vg ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep_src3 vg ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep_src4 vg ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep_src5 vg ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica of the summing input at the standing current, 5 nA a string as the quiet summing input
XMrep_cg vg vg rep vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of Mcg
XMrep_in1a rep rep Mrep_in_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica of the summing input strings
XMrep_in1b Mrep_in_0_1 rep vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrep_in2a rep rep Mrep_in_1_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrep_in2b Mrep_in_1_1 rep vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* standing current out of the flip input
XMstand1a f rep Mstand_0_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA, drain near rep
XMstand1b Mstand_0_1 rep vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstand2a f rep Mstand_1_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstand2b Mstand_1_1 rep vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flip mirror
XMcg fd vg f vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ common gate, f tracks the summing input
XMflip_in1 fd fd vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1, 10 to 60 nA
XMflip_in2 fd fd vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMflip_out1 iout fd vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 copy
XMflip_out2 iout fd vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drive
XMinv_p qb q vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMinv_n qb q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* pass switches, each node has one switch on q and its twin on qb
XMsw_bs outb q iout vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, charge cancels with twin
XMsw_af outa q f vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw_as outa qb iout vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw_bf outb qb f vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends rectifier
