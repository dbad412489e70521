.subckt alec_vddlok vdd vddl vss lok

* vddl sense against a weak pull-up
xmpull sense vss vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1 ; about 0.7 ua, the only static current
xmsense sense vddl vss vss sg13_hv_nmos w=0.7u l=4u ng=1 ; sinks the pull-up current near 0.9 v of vddl
xcramp vdd sense cap_cmim w=5u l=5u ; holds sense at vdd during a fast vdd ramp

* hysteresis
xmhold sense vddl hold vss sg13_hv_nmos w=0.7u l=4u ng=1 ; adds to xmsense once lok is high
xmhen hold lok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, a switch in series with xmhold

* output
xmlp lok sense vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 ; drives the lok gates of 19 level shifters
xmln lok sense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum, lok falls only when vddl drops
.ends
