* pass-switch rectifier with flip mirror and standing sinks swapped by the chop clock

.subckt rectifier vdd vss outa outb q c cb ib vcm iout

* bias diode, 10 nA a unit
XMbias1 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2 units take the 20 nA
XMbias2 ib ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMrep_src vg ib vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1 unit, 10 nA: above the transconductor's standing error, so F never fills

* replica of the summing input at the standing current
XMrep_cg vg vg rep vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of Mcg
XMrep_ina rep rep Mrep_in_0_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ string of 2 x 2/10 um, the W/L of the summing input's two strings of 4 x 2/10 um
XMrep_inb Mrep_in_0_1 rep vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* standing sinks
* One sink holds F's standing current while its twin takes the flip copy of it back out of iout.
* The clock swaps them, so each channel's standing current cancels at iout up to the flip's own
* error, and no pedestal source has to match it after the summing mirror.
XMsa1 sa rep Msa_m vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 nA, string as the replica
XMsa2 Msa_m rep vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb1 sb rep Msb_m vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb2 Msb_m rep vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMss_af f c sa vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, F and iout sit within 50 mV
XMss_ai iout cb sa vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMss_bf f cb sb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMss_bi iout c sb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flip mirror
XMcg fd vg f vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ common gate, f tracks the summing input
XMflip_ina fd fd Mflip_in_m vdd sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1, 10 to 60 nA, string of 2 x 8/10 um a side, area for the standing current's match
XMflip_inb Mflip_in_m fd vdd vdd sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMflip_outa fo fd Mflip_out_m vdd sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1:1 copy
XMflip_outb Mflip_out_m fd vdd vdd sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMflip_k iout vcm fo vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode on vcm, holds the copy's drain within 0.5 V of fd, so it matches the diode

* switch drive
XMinv_p qb q vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMinv_n qb q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* pass switches, each node has one switch on q and its twin on qb
XMsw_bs outb q iout vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, charge cancels with twin
XMsw_af outa q f vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw_as outa qb iout vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw_bf outb qb f vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends rectifier
