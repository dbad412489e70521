.subckt alec_tcshift vdd vddl vss in lok hi lo

* input complement on vddl
xmip inb in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ; small load on the 1 kohm line
xmin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half the pmos width for a mid-rail threshold

* lock inverse
xmlp lokb lok vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ; minimum, lok moves only with vddl
xmln lokb lok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum

* ratioed latch, na low asks for hi
xmna na in enable vss sg13_hv_nmos w=6u l=0.45u ng=1 ; beats xmpa at 1.08 v of gate drive at slow_cold
xmen enable lok vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; wide so the series enable costs little drive
xmnb nb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ; same as xmna
xmforce nb lokb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds nb low while lok is low, so lo stays high
xmpa na nb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; weak against the pull-downs
xmpb nb na vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; same as xmpa

* break before make
* each side's nor takes the other side's output pin, so one output rises only once the other has
* fallen below the nor's low trip point and two inverter delays have passed
xmah1 ah na vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; weak series pull-up, trip point near the nmos threshold
xmah2 a lo ah vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; same as xmah1
xman1 a na vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xman2 a lo vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; strong, holds a low until lo is nearly off
xmbh1 bh nb vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; same as xmah1
xmbh2 b hi bh vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 ; same as xmah1
xmbn1 b nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; logic
xmbn2 b hi vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; same as xman2

* output buffers, fast fall and slow rise
xmai_p ai a vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
xmai_n ai a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic
xmhi_p hi ai vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; drives two switch gates, about 0.1 pF with the wire
xmhi_n hi ai vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; strong, so the falling side leads
xmbi_p bi b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; logic
xmbi_n bi b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic
xmlo_p lo bi vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; same as xmhi_p
xmlo_n lo bi vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; same as xmhi_n
.ends
