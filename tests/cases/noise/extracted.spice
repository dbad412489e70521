* alec_core, extracted by Magic
.subckt alec_core vdd vss iref icas
X0 net_1_2 iref vss rhigh l=57.52u w=0.5u b=0
.ends alec_core

* alec_bias, extracted by Magic
.subckt alec_bias vss iref icas byp vgn vcn
X0 vgn vss cap_cmim w=75u l=75u
X1 net_12_5_40_1 vgn vss rhigh l=57.52u w=0.5u b=0
X2 icas net_3_1_8_2 vss rhigh l=21.29u w=0.5u b=0
X3 iref net_12_5_20_1 vss rhigh
+ l=57.52u w=0.5u b=0
X4 net_3_1_8_2 vcn vss rhigh l=21.29u w=0.5u b=0
X5 icas icas cx vss sg13_hv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=1.5u pre_layout=0
X10 net_12_5_20_1 net_12_5_40_1 vss rhigh l = 5.752e-05 w = 5e-07 b=0
X11 vss vss vss rhigh l=57.52u w=0.5u b=0
.ends alec_bias
