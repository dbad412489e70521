* written here for the netlist tests, in the form of Magic's extraction of alec_core
.subckt alec_core vdd vss ta a01 rb
X0 net_99_9_121_01 a01 vss rhigh l=15.86u w=3u b=0
X1 vss vss vss rppd l=19.92u w=1u b=0
X2 rb rb vss vss npn13g2 nx=1
X3 vss vss vss vss npn13g2 nx=1
X4 vdd vdd vdd vdd sg13_hv_pmos ad=8.16p pd=48.68u as=0 ps=0 w=24u l=12u pre_layout=0
X5 pg ng tb vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X6 pg vdd cap_cmim w=40u l=40u
C0 pg vss 1.5f
.ends
