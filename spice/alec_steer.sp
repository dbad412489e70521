.subckt alec_steer seg op on out dump vss
xmout out op seg vss sg13_hv_nmos w=4u l=0.45u ng=1 ; about 480 ohm with the gate at vdd, 77 mv at 160 ua against 0.1 v
xmdump dump on seg vss sg13_hv_nmos w=4u l=0.45u ng=1 ; matches xmout so the segment node moves little on a switch
.ends
