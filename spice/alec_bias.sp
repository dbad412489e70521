.subckt alec_bias vss iref icas byp vgn vcn

* cascode gate bias
xmct icas icas cx vss sg13_hv_nmos w=8u l=1.5u ng=1 ; array cascode copy at 10 uA, so v(cx) sets the sink drains
xmcb cx icas vss vss sg13_hv_nmos w=0.7u l=2u ng=1 ; triode, v(cx) 0.15 to 0.25 V above sink vdsat over corners

* cascode gate filter
* each strip is (value / strips - 320 ohm of heads) / 3238 ohm per um long, at 27 c typical
* every mim cap has its top plate on vss, which covers the vcn and vgn plates in the layout
xrcn_1 icas rcn_1 vss rhigh w=0.5u l=21.29u ; 138.5 kohm in two strips, pole near 90 khz: filters core and bias noise at 1 mhz and lets vcn recover from code kicks
xrcn_2 rcn_1 vcn vss rhigh w=0.5u l=21.29u ; strip
xccn1 vss vcn cap_cmim w=65u l=65u ; 6.3 pF
xccn2 vss vcn cap_cmim w=65u l=65u ; 6.3 pF

* gate filter
* the sink gates add about 7 pF to vgn, so r_f is trimmed to 1.87 Mohm for a corner near 800 hz
xrf_1 iref rf_1 vss rhigh w=0.5u l=57.52u ; 1.866 Mohm in ten strips
xrf_2 rf_1 rf_2 vss rhigh w=0.5u l=57.52u ; strip
xrf_3 rf_2 rf_3 vss rhigh w=0.5u l=57.52u ; strip
xrf_4 rf_3 rf_4 vss rhigh w=0.5u l=57.52u ; strip
xrf_5 rf_4 rf_5 vss rhigh w=0.5u l=57.52u ; strip
xrf_6 rf_5 rf_6 vss rhigh w=0.5u l=57.52u ; strip
xrf_7 rf_6 rf_7 vss rhigh w=0.5u l=57.52u ; strip
xrf_8 rf_7 rf_8 vss rhigh w=0.5u l=57.52u ; strip
xrf_9 rf_8 rf_9 vss rhigh w=0.5u l=57.52u ; strip
xrf_10 rf_9 vgn vss rhigh w=0.5u l=57.52u ; strip
xcf1 vss vgn cap_cmim w=75u l=75u ; 8.4 pF, largest mim device
xcf2 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf3 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf4 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf5 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf6 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf7 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf8 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf9 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf10 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf11 vss vgn cap_cmim w=75u l=75u ; 8.4 pF
xcf12 vss vgn cap_cmim w=75u l=75u ; 8.4 pF

* filter bypass
xmbyp iref byp vgn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; turn-off step on vgn under 0.05 mV
xmbyc icas byp vcn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; vcn follows the bypassed vgn during start-up, turn-off step under 0.5 mV on 12.6 pF
.ends
