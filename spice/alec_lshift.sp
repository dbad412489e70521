.subckt alec_lshift vdd vddl vss in lok op on

* input complement on vddl
xmip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ; small load on the 1 kohm line
xmin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half the pmos width for a mid-rail threshold

* lock inverse
xmlp lokb lok vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ; minimum, lok moves only at power-up
xmln lokb lok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum

* ratioed latch
xmna na in enable vss sg13_hv_nmos w=6u l=0.45u ng=1 ; beats xmpa at 1.08 v of gate drive at slow_cold
xmen enable lok vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; wide so the series enable costs little drive
xmnb nb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; same as xmna
xmforce nb lokb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds nb low while lok is low, so op is low and on high
xmpa na nb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; weak against the pull-downs, fast enough for 5 ns
xmpb nb na vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; same as xmpa

* outputs, fast rise and slow fall for make before break
xmopp op na vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; rising side leads
xmopn op na vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; weak, so the falling side lags
xmonp on nb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 ; same as xmopp
xmonn on nb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; same as xmopn
.ends
