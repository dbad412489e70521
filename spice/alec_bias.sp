.subckt alec_bias vdd vss iref icas byp vgn vcn

* replica of four array units
xmrs1 rd1 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ; array sink, 10 uA each, mirror ratio 63.75
xmrc1 iref vcn rd1 vss sg13_hv_nmos w=8u l=1.5u ng=1 ; array cascode, same sink drain voltage as the array
xmrs2 rd2 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ; array sink
xmrc2 iref vcn rd2 vss sg13_hv_nmos w=8u l=1.5u ng=1 ; array cascode
xmrs3 rd3 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ; array sink
xmrc3 iref vcn rd3 vss sg13_hv_nmos w=8u l=1.5u ng=1 ; array cascode
xmrs4 rd4 iref vss vss sg13_hv_nmos w=4u l=2u ng=1 ; array sink
xmrc4 iref vcn rd4 vss sg13_hv_nmos w=8u l=1.5u ng=1 ; array cascode

* cascode gate bias
xmct icas icas cx vss sg13_hv_nmos w=8u l=1.5u ng=1 ; array cascode copy at 10 uA, so v(cx) sets the sink drains
xmcb cx icas vss vss sg13_hv_nmos w=0.7u l=2u ng=1 ; triode, v(cx) 0.15 to 0.25 V above sink vdsat over corners

* cascode gate filter
xrcn icas vcn vss rhigh w=0.5u l=21u b=1 ; about 140 kohm at typical, pole near 90 khz: filters core and bias noise at 1 mhz and lets vcn recover from code kicks (hold error)
xccn1 vcn vss cap_cmim w=65u l=65u ; 6.3 pF
xccn2 vcn vss cap_cmim w=65u l=65u ; 6.3 pF

* gate filter
* the sink gates add about 7 pF to vgn, so r_f is trimmed to 1.87 Mohm for a corner near 800 hz
xrf iref vgn vss rhigh w=0.5u l=57u b=9 ; 1.87 Mohm at typical
xcf1 vgn vss cap_cmim w=75u l=75u ; 8.4 pF, largest mim device
xcf2 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf3 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf4 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf5 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf6 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf7 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf8 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf9 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf10 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf11 vgn vss cap_cmim w=75u l=75u ; 8.4 pF
xcf12 vgn vss cap_cmim w=75u l=75u ; 8.4 pF

* filter bypass
xmbyp iref byp vgn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; turn-off step on vgn under 0.05 mV
xmbyc icas byp vcn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; vcn follows the bypassed vgn during start-up, turn-off step under 0.5 mV on 12.6 pF
.ends
