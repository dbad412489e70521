* written here for the model tests: an extracted array and the bias block in the form of a signoff cells file
.subckt alec_sinks vss vgn vcn sb0 st1
X0 net_a vgn vss vss sg13_hv_nmos ad=1.5p pd=8.41u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X1 st1 vcn net_a vss sg13_hv_nmos ad=2.72p pd=16.68u as=1.5p ps=8.41u w=8u l=1.5u pre_layout=0
X2 vss vss net_b vss sg13_hv_nmos ad=2.7p pd=16u as=1.5p ps=8u w=8u l=1.5u pre_layout=0
X3 net_c vgn vss vss sg13_hv_nmos ad=1.6p pd=9u as=1.4p ps=9u w=4u l=2u pre_layout=0
Cw0 net_a vgn 1.3e-17
.ends
.subckt alec_bias vdd vss iref icas byp vgn vcn
xmrs1 rd1 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ; replica
xrcn icas vcn vss rhigh w=0.5u l=21u b=1 ; cascode filter
xccn1 vcn vss cap_cmim w=65u l=65u
xrf iref vgn vss rhigh w=0.5u l=57u b=9 ; gate filter
.ends
