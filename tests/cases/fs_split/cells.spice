* written here for the fs_split tests: two subcircuits in the form of a signoff cells file
.subckt alec_sinks vss vgn vcn d
X0 s vgn vss vss sg13_hv_nmos ad=1.5p pd=8.41u w=4u l=2u pre_layout=0
X1 d vcn s vss sg13_hv_nmos w=8u l=1.5u pre_layout=0
.ends alec_sinks
.subckt alec_core vdd vss ta
xmpa sa pg vdd vdd sg13_hv_pmos w=8u l=2u ; unit
xq1_1 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xr1 tb rb vss rppd w=1u l=40u ; resistor
xcp pg vdd cap_cmim w=40u l=40u ; cap
.ends alec_core
