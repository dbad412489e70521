* written here for the netlist tests, in the form of Magic's extraction of alec_sinks
.subckt alec_sinks vss vgn vcn st1
X0 net_1 vss vss vss sg13_hv_nmos ad=1.5p pd=8.41u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X1 vss vss net_1 vss sg13_hv_nmos ad=2.72p pd=16.68u as=1.5p ps=8.41u w=8u l=1.5u pre_layout=0
X2 net_2 vgn vss vss sg13_hv_nmos ad=1.5p pd=8.41u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X3 st1 vcn net_2 vss sg13_hv_nmos ad=2.72p pd=16.68u as=1.5p ps=8.41u w=8u l=1.5u pre_layout=0
Cw0 net_1 vgn 1.3e-17
Cw1 net_1 vss 1.0e-15
Cw2 net_2 vgn 1.3e-17
Cw3 net_4 vgn 2.0e-17
Rfloat0 net_4 0 1e15
Cw4 vgn vss 5.0e-15
.ends
