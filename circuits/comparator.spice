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
XPinp1 pa inp tail1 tail1 sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, area for matching
XPinp2 pa inp tail1 tail1 sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPinn1 pb inn tail1 tail1 sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPinn2 pb inn tail1 tail1 sg13_hv_pmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* preamplifier loads, sink plus small diode
XNsinka_1 pa pl sinka_1 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 x 2 units, 4x the lift, area for matching
XNsinka_2 sinka_1 pl vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNsinka_3 pa pl sinka_3 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNsinka_4 sinka_3 pl vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNloada pa pa pl vss sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode takes a ninth, sets the gain
XNsinkb_1 pb pl sinkb_1 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNsinkb_2 sinkb_1 pl vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNsinkb_3 pb pl sinkb_3 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNsinkb_4 sinkb_3 pl vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNloadb pb pb pl vss sg13_hv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNlift_1 pl pl lift_1 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries both diodes, so the sinks track the tail
XNlift_2 lift_1 pl lift_2 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlift_3 lift_2 pl lift_3 vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlift_4 lift_3 pl vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* floor clamps, gated by the opposite output
* Each clamp feeds its output from the tail once the other output is a threshold above it, so
* the low side never collapses onto its sink. At balance both are off.
XNfloora tail1 pb pa vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNfloorb tail1 pa pb vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gm stage
XPgma dx pa tail2 tail2 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ offset divided by preamplifier gain
XPgmb dy pb tail2 tail2 sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decision circuit, equal beta
XNdx dx dx qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ small node, area for matching
XNcx dx dy qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ same beta as the diode
XNdy dy dy qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XNcy dy dx qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XNliftq qs qs vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts the decision nodes near 1 V

* floor clamps on the decision nodes
XPclampref_1 cg ib clampref_1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 units in series, 5 nA
XPclampref_2 clampref_1 ib clampref_2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_3 clampref_2 ib clampref_3 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPclampref_4 clampref_3 ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNclampref cg cg rc vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica of the clamps
XNquadref rc rc qs vss sg13_hv_nmos w=0.7u l=2.8u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ replica of one decision device
XNclampx tail2 cg dx vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off at balance, holds the low node up
XNclampy tail2 cg dy vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* self-biased buffer, both tails gated by its own bias zb
XPbtail_1 zp zb btailp_1 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 4 narrowest units in series, 200 nA at tt
XPbtail_2 btailp_1 zb btailp_2 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbtail_3 btailp_2 zb btailp_3 vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbtail_4 btailp_3 zb vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbtail_1 zn zb btailn_1 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same count as the PMOS tail
XNbtail_2 btailn_1 zb btailn_2 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbtail_3 btailn_2 zb btailn_3 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNbtail_4 btailn_3 zb vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbx zb dx zp vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum gates on the decision nodes
XNbx zb dx zn vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPby zo dy zp vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNby zo dy zn vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level shift
* zb hardly moves, so zo is compared with it by a pair on a limited tail. The pair's low
* output cannot fall below its tail node, so a common-source stage brings it to full swing.
* The zb side has two units against one on zo, so at an exactly balanced input zr is pulled
* low and both stages draw only their tail currents.
XNshift zm zo shift vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNshiftref_1 zr zb shift vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 units, sets the state at balance
XNshiftref_2 zr zb shift vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPmirror zm zm vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, so it lets go quickly
XPcopy zr zm vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNshifttail_1 shift fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 units, 80 nA
XNshifttail_2 shift fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNshifttail_3 shift fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNshifttail_4 shift fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPstage zs zr vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNstagetail_1 zs fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 units, 80 nA into a few fF
XNstagetail_2 zs fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNstagetail_3 zs fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNstagetail_4 zs fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias of the level shift
* The tails have drains that swing, so they hang on their own diode fb. On ib or pl they
* would kick the preamplifier's bias, and so its input, just after each decision.
XPfbias fb ib vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one bias unit, 20 nA
XNfbias fb fb vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverter
XPq q zs vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XNq q zs vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
