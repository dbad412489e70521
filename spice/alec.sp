.subckt alec vdd vddl vss out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1
xcore vdd vss iref icas pg pc ng ng ta h0 p0 h1 p1 alec_core
xstart vdd vss ng ta pg pc byp lok alec_startup
xbias vss iref icas byp vgn vcn alec_bias
xarray vdd vddl vss vgn vcn iref iref out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lok alec_array

* temperature setting
xtc0 vdd vddl vss tc0 lok h0 p0 alec_tcshift
xtc1 vdd vddl vss tc1 lok h1 p1 alec_tcshift

* estimated wire loads between blocks
cw_iref iref vss 50f
cw_icas icas vss 50f
cw_pg pg vss 50f
cw_pc pc vss 50f
cw_ng ng vss 30f
cw_byp byp vss 30f
cw_vgn vgn vss 100f
cw_vcn vcn vss 100f
cw_lok lok vss 50f
cw_h0 h0 vss 30f
cw_p0 p0 vss 30f
cw_h1 h1 vss 30f
cw_p1 p1 vss 30f
.ends
