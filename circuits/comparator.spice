* comparator, q high when v(inp) > v(inn)
.subckt comparator vdd vss inp inn ib q

* bias diode and tails, 20 nA a unit
XPbias ib ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference unit
XPtail1_1 tail1 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ preamplifier tail, 5 units
XPtail1_2 tail1 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail1_3 tail1 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail1_4 tail1 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail1_5 tail1 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail2_1 tail2 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ decision tail, 3 units
XPtail2_2 tail2 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtail2_3 tail2 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamplifier pair
XPinp1 pa inp tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, area for matching
XPinp2 pa inp tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinp3 pa inp tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinp4 pa inp tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinn1 pb inn tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinn2 pb inn tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinn3 pb inn tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPinn4 pb inn tail1 tail1 sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier loads, sink plus small diode
XNsinka_1 pa pl Nsinka_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4x the lift, low gm/ID, large area
XNsinka_2 Nsinka_1 pl Nsinka_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNsinka_3 Nsinka_2 pl Nsinka_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNsinka_4 Nsinka_3 pl vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNloada pa pa pl vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode takes 3.3 nA, sets the gain
XNsinkb_1 pb pl Nsinkb_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNsinkb_2 Nsinkb_1 pl Nsinkb_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNsinkb_3 Nsinkb_2 pl Nsinkb_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNsinkb_4 Nsinkb_3 pl vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNloadb pb pb pl vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNlift_1 pl pl Nlift_1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries both diodes, so the sinks track the tail (11.7 nA)
XNlift_2 Nlift_1 pl Nlift_2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_3 Nlift_2 pl Nlift_3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_4 Nlift_3 pl Nlift_4 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_5 Nlift_4 pl Nlift_5 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_6 Nlift_5 pl Nlift_6 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_7 Nlift_6 pl Nlift_7 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_8 Nlift_7 pl Nlift_8 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_9 Nlift_8 pl Nlift_9 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_10 Nlift_9 pl Nlift_10 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_11 Nlift_10 pl Nlift_11 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_12 Nlift_11 pl Nlift_12 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_13 Nlift_12 pl Nlift_13 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_14 Nlift_13 pl Nlift_14 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_15 Nlift_14 pl Nlift_15 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_16 Nlift_15 pl vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* floor clamps on the preamplifier outputs
XPfloorref_1 fg ib Pfloorref_1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 units in series, 5 nA
XPfloorref_2 Pfloorref_1 ib Pfloorref_2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfloorref_3 Pfloorref_2 ib Pfloorref_3 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfloorref_4 Pfloorref_3 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfloorref1 fg fg fr vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 clamp units, 1.25 nA each
XNfloorref2 fg fg fr vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfloorref3 fg fg fr vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfloorref4 fg fg fr vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNloadref1 fr fr pl vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 load units at 1.25 nA, below balance
XNloadref2 fr fr pl vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNloadref3 fr fr pl vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNloadref4 fr fr pl vss sg13_hv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfloora tail1 fg pa vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off at balance, feeds the sink from the tail
XNfloorb tail1 fg pb vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gm stage
XPgma1 dx pa tail2 tail2 sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ offset divided by preamplifier gain
XPgma2 dx pa tail2 tail2 sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPgmb1 dy pb tail2 tail2 sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPgmb2 dy pb tail2 tail2 sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decision circuit, equal beta
XNdx dx dx qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ small node, area for matching
XNcx dx dy qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same beta as the diode
XNdy dy dy qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XNcy dy dx qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XNliftq qs qs vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts the decision nodes near 1 V

* floor clamps on the decision nodes
XPclampref_1 cg ib Pclampref_1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 units in series, 2.5 nA
XPclampref_2 Pclampref_1 ib Pclampref_2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_3 Pclampref_2 ib Pclampref_3 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_4 Pclampref_3 ib Pclampref_4 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_5 Pclampref_4 ib Pclampref_5 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_6 Pclampref_5 ib Pclampref_6 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_7 Pclampref_6 ib Pclampref_7 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_8 Pclampref_7 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNclampref cg cg rc vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica of the clamps
XNquadref rc rc qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ replica of one decision device
XNclampx tail2 cg dx vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off at balance, holds the low node up
XNclampy tail2 cg dy vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* self-biased buffer, both tails gated by its own bias zb
XPbtail_1 zp zb Pbtail_1 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 20 units in series, 62 nA at tt
XPbtail_2 Pbtail_1 zb Pbtail_2 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_3 Pbtail_2 zb Pbtail_3 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_4 Pbtail_3 zb Pbtail_4 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_5 Pbtail_4 zb Pbtail_5 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_6 Pbtail_5 zb Pbtail_6 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_7 Pbtail_6 zb Pbtail_7 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_8 Pbtail_7 zb Pbtail_8 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_9 Pbtail_8 zb Pbtail_9 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_10 Pbtail_9 zb Pbtail_10 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_11 Pbtail_10 zb Pbtail_11 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_12 Pbtail_11 zb Pbtail_12 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_13 Pbtail_12 zb Pbtail_13 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_14 Pbtail_13 zb Pbtail_14 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_15 Pbtail_14 zb Pbtail_15 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_16 Pbtail_15 zb Pbtail_16 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_17 Pbtail_16 zb Pbtail_17 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_18 Pbtail_17 zb Pbtail_18 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_19 Pbtail_18 zb Pbtail_19 vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbtail_20 Pbtail_19 zb vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_1 zn zb Nbtail_1 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same count as the PMOS tail, so zb sits near mid-supply
XNbtail_2 Nbtail_1 zb Nbtail_2 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_3 Nbtail_2 zb Nbtail_3 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_4 Nbtail_3 zb Nbtail_4 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_5 Nbtail_4 zb Nbtail_5 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_6 Nbtail_5 zb Nbtail_6 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_7 Nbtail_6 zb Nbtail_7 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_8 Nbtail_7 zb Nbtail_8 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_9 Nbtail_8 zb Nbtail_9 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_10 Nbtail_9 zb Nbtail_10 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_11 Nbtail_10 zb Nbtail_11 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_12 Nbtail_11 zb Nbtail_12 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_13 Nbtail_12 zb Nbtail_13 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_14 Nbtail_13 zb Nbtail_14 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_15 Nbtail_14 zb Nbtail_15 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_16 Nbtail_15 zb Nbtail_16 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_17 Nbtail_16 zb Nbtail_17 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_18 Nbtail_17 zb Nbtail_18 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_19 Nbtail_18 zb Nbtail_19 vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNbtail_20 Nbtail_19 zb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPbx zb dx zp vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum gates on the decision nodes
XNbx zb dx zn vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPby zo dy zp vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNby zo dy zn vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level shift to full swing
* zo only swings between zn and zp (0.3 to 2.5 V), and at fast_hot its low level is above
* an NMOS threshold. The follower drops zo by one Vgs, so the switch is off at the low level
* and trips near the middle of the swing.
XNfollow vdd zo zf vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, it is the only load on zo
XNfsink zf fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA
XNswitch zr zf vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPrload_1 zr zl vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 units, 40 nA, sets the rise of zr
XPrload_2 zr zl vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPrload_3 zr zl vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPrload_4 zr zl vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* biases of the level shift
* Every device whose drain swings rail to rail is biased from its own diode (fb, zl). A unit
* on ib or pl would kick the preamplifier's bias, and so its input, by up to 0.4 mV.
XPfbias fb ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit, 20 nA
XNfbias_1 fb fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 units, 10 nA a unit
XNfbias_2 fb fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNlbias zl fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA into the load diode
XPlbias zl zl vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
XPq q zr vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XNq q zr vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
