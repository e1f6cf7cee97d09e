* input chopper of the transconductor and the chop clock buffer

.subckt chopper vdd vss clk in vcm gp gn c cb

* clock buffer, long first stage for edges of some ns
XMck1p cb clk vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow edge, less crowbar in the next stage
XMck1n cb clk vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMck2p c cb vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMck2n c cb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* c low: gp = in, gn = vcm
XMt1n in cb gp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, gates draw no DC
XMt1p in c gp vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2n vcm cb gn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt2p vcm c gn vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* c high: gp = vcm, gn = in
XMt3n in c gn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt3p in cb gn vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4n vcm c gp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt4p vcm cb gp vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
Xw_c c vss cparasitic c=8f
Xw_cb cb vss cparasitic c=8f
Xw_gp gp vss cparasitic c=5f
Xw_gn gn vss cparasitic c=5f
.ends chopper
