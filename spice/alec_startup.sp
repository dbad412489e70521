.subckt alec_startup vdd vss ng ta pg pc byp lok

* always-on bias
* the comparison diode is fed from vdd, never from the core, so it also works in the zero-current state
xmpb sb sb vdd vdd sg13_hv_pmos w=1u l=4u ; bias diode, 0.46 uA at typical
xrb sb vref vss rhigh w=0.5u l=50u b=21 ; 3.3 Mohm sets the bias from vdd
* the diode current also biases the comparator, the gain stage and the injection, so the diode
* follows the unit count of q1 rather than taking half the current
xqr01 vref vref vss vss npn13G2 Nx=1 selft=0 ; comparison diode, 64 units for the unit density of q1 at 10% of its branch, as 32 did against 16
xqr02 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr03 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr04 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr05 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr06 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr07 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr08 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr09 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr10 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr11 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr12 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr13 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr14 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr15 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr16 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr17 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr18 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr19 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr20 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr21 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr22 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr23 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr24 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr25 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr26 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr27 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr28 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr29 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr30 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr31 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr32 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr33 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr34 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr35 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr36 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr37 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr38 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr39 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr40 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr41 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr42 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr43 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr44 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr45 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr46 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr47 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr48 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr49 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr50 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr51 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr52 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr53 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr54 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr55 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr56 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr57 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr58 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr59 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr60 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr61 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr62 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr63 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xqr64 vref vref vss vss npn13G2 Nx=1 selft=0 ; unit
xcsb sb vdd cap_cmim w=10u l=10u ; 0.15 pF, holds the bias line through switching edges

* hysteresis current
* while the core is down the diode carries four times the bias, so release needs about 10% of the branch current in q1 and re-entry only about 2.5%
xmph sh sb vdd vdd sg13_hv_pmos w=3u l=4u ; three bias units, 36 mV of hysteresis
xmphs vref run sh vdd sg13_hv_pmos w=1u l=0.5u ; switch, off once the core runs

* comparator
xmpt cm sb vdd vdd sg13_hv_pmos w=1u l=4u ; tail, one bias unit
xmp1 co ta cm vdd sg13_hv_pmos w=4u l=2u ; 8 um2 per side for a few mV of offset
xmp2 cd vref cm vdd sg13_hv_pmos w=4u l=2u ; matched to xmp1
xmn1 cd cd vss vss sg13_hv_nmos w=1u l=4u ; mirror load
xmn2 co cd vss vss sg13_hv_nmos w=1u l=4u ; mirror load

* gain stage
xmp3 cs sb vdd vdd sg13_hv_pmos w=1u l=4u ; one bias unit, off in the running state
xmn3 cs co vss vss sg13_hv_nmos w=1u l=1u ; four times the mirror strength

* run and dead lines
xmp4 dead cs vdd vdd sg13_hv_pmos w=1u l=0.5u ; logic
xmn4 dead cs vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic
xmp5 run dead vdd vdd sg13_hv_pmos w=1u l=0.5u ; logic
xmn5 run dead vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic

* injection into the gate line
xmpi si sb vdd vdd sg13_hv_pmos w=4u l=4u ; four bias units, about 2 uA
xmpis ng run si vdd sg13_hv_pmos w=1u l=0.5u ; switch, off once the core runs

* bypass timer
xmpm ct pg vdd vdd sg13_hv_pmos w=0.5u l=40u ; about 30 nA from the core gate line
xmnd ct dead vss vss sg13_hv_nmos w=0.5u l=0.5u ; holds ct discharged while the core is down
xmnl ct lokb vss vss sg13_hv_nmos w=0.5u l=0.5u ; holds ct discharged while vddl is absent, so the interval restarts when it arrives
xct ct vss cap_cmim w=73u l=73u ; 8 pF, byp falls about 385 us after release at slow_cold, so on a 1 ms supply ramp
* vgn stays bypassed until the supply gives the core and the replica their headroom

* lock inverse
xmlkp lokb lok vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 ; minimum, lok moves only with vddl
xmlkn lokb lok vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; minimum

* byp driver
xmp6 tn ct vdd vdd sg13_hv_pmos w=0.5u l=10u ; long channel limits crossing current on the slow ramp
xmn6 tn ct vss vss sg13_hv_nmos w=0.5u l=10u ; long channel
xmp7 tp tn vdd vdd sg13_hv_pmos w=1u l=0.5u ; logic
xmn7 tp tn vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic
xmp8 byp tp vdd vdd sg13_hv_pmos w=2u l=0.5u ; drives the bypass switch gate
xmn8 byp tp vss vss sg13_hv_nmos w=1u l=0.5u ; driver
.ends
