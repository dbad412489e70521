.subckt alec_array vdd vddl vss vgn vcn iref irefg out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lok
xsinks vss vgn vcn iref irefg sb0 sb1 sb2 sb3 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 alec_sinks
xlok vdd vddl vss lok alec_vddlok

* binary segments
xls_b0 vdd vddl vss b0 lok op_b0 on_b0 alec_lshift
xsw_b0 sb0 op_b0 on_b0 out vdd vss alec_steer
xls_b1 vdd vddl vss b1 lok op_b1 on_b1 alec_lshift
xsw_b1 sb1 op_b1 on_b1 out vdd vss alec_steer
xls_b2 vdd vddl vss b2 lok op_b2 on_b2 alec_lshift
xsw_b2 sb2 op_b2 on_b2 out vdd vss alec_steer
xls_b3 vdd vddl vss b3 lok op_b3 on_b3 alec_lshift
xsw_b3 sb3 op_b3 on_b3 out vdd vss alec_steer

* thermometer segments
xls_t1 vdd vddl vss t1 lok op_t1 on_t1 alec_lshift
xsw_t1 st1 op_t1 on_t1 out vdd vss alec_steer
xls_t2 vdd vddl vss t2 lok op_t2 on_t2 alec_lshift
xsw_t2 st2 op_t2 on_t2 out vdd vss alec_steer
xls_t3 vdd vddl vss t3 lok op_t3 on_t3 alec_lshift
xsw_t3 st3 op_t3 on_t3 out vdd vss alec_steer
xls_t4 vdd vddl vss t4 lok op_t4 on_t4 alec_lshift
xsw_t4 st4 op_t4 on_t4 out vdd vss alec_steer
xls_t5 vdd vddl vss t5 lok op_t5 on_t5 alec_lshift
xsw_t5 st5 op_t5 on_t5 out vdd vss alec_steer
xls_t6 vdd vddl vss t6 lok op_t6 on_t6 alec_lshift
xsw_t6 st6 op_t6 on_t6 out vdd vss alec_steer
xls_t7 vdd vddl vss t7 lok op_t7 on_t7 alec_lshift
xsw_t7 st7 op_t7 on_t7 out vdd vss alec_steer
xls_t8 vdd vddl vss t8 lok op_t8 on_t8 alec_lshift
xsw_t8 st8 op_t8 on_t8 out vdd vss alec_steer
xls_t9 vdd vddl vss t9 lok op_t9 on_t9 alec_lshift
xsw_t9 st9 op_t9 on_t9 out vdd vss alec_steer
xls_t10 vdd vddl vss t10 lok op_t10 on_t10 alec_lshift
xsw_t10 st10 op_t10 on_t10 out vdd vss alec_steer
xls_t11 vdd vddl vss t11 lok op_t11 on_t11 alec_lshift
xsw_t11 st11 op_t11 on_t11 out vdd vss alec_steer
xls_t12 vdd vddl vss t12 lok op_t12 on_t12 alec_lshift
xsw_t12 st12 op_t12 on_t12 out vdd vss alec_steer
xls_t13 vdd vddl vss t13 lok op_t13 on_t13 alec_lshift
xsw_t13 st13 op_t13 on_t13 out vdd vss alec_steer
xls_t14 vdd vddl vss t14 lok op_t14 on_t14 alec_lshift
xsw_t14 st14 op_t14 on_t14 out vdd vss alec_steer
xls_t15 vdd vddl vss t15 lok op_t15 on_t15 alec_lshift
xsw_t15 st15 op_t15 on_t15 out vdd vss alec_steer

* output: 3 um wide bus past 19 steering pairs and on to the pad, 500 um at 0.3 ff/um
cw_out out vss 150f
.ends
