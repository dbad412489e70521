.subckt alec_bias vss iref icas byp vgn vcn
xmct icas icas cx vss sg13_hv_nmos w=8u l=1.5u ng=1
xrcn_1 icas rcn_1 vss rhigh w=0.5u l=21.29u ; strip
xrcn_2 rcn_1 vcn vss rhigh w=0.5u l=21.29u
xrf_1 iref rf_1 vss rhigh w=0.5u l=57.52u ; strip
xrf_2 rf_1 rf_2 vss rhigh w=0.5u l=57.52u
xrf_3 rf_2 vgn vss rhigh w=0.5u l=57.52u
xcf1 vgn vss cap_cmim w=75u l=75u
.ends
