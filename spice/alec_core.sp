.subckt alec_core vdd vss iref icas pg pc ngd ng ta h0 p0 h1 p1

* branch sources
xmpa sa pg vdd vdd sg13_hv_pmos w=48u l=12u ; pmos unit, 10 uA, 576 um2 for mismatch, w/l and vdsat as at 8/2
xmca ngd pc sa vdd sg13_hv_pmos w=32u l=2u ; unit cascode, w/l and gm/id as at 8/0.5
xmpb sb pg vdd vdd sg13_hv_pmos w=48u l=12u ; pmos unit, diode through its cascode
xmcb pg pc sb vdd sg13_hv_pmos w=32u l=2u ; unit cascode

* reference output
xmpr1 sr1 pg vdd vdd sg13_hv_pmos w=48u l=12u ; four units for 40 uA
xmcr1 iref pc sr1 vdd sg13_hv_pmos w=32u l=2u ; unit cascode
xmpr2 sr2 pg vdd vdd sg13_hv_pmos w=48u l=12u ; unit
xmcr2 iref pc sr2 vdd sg13_hv_pmos w=32u l=2u ; unit cascode
xmpr3 sr3 pg vdd vdd sg13_hv_pmos w=48u l=12u ; unit
xmcr3 iref pc sr3 vdd sg13_hv_pmos w=32u l=2u ; unit cascode
xmpr4 sr4 pg vdd vdd sg13_hv_pmos w=48u l=12u ; unit
xmcr4 iref pc sr4 vdd sg13_hv_pmos w=32u l=2u ; unit cascode

* cascode bias output
xmps ss pg vdd vdd sg13_hv_pmos w=48u l=12u ; pmos unit, 10 uA for the cascode gate bias
xmcs icas pc ss vdd sg13_hv_pmos w=32u l=2u ; unit cascode

* nmos pair
* l=2u keeps the drain-voltage offset of the pair (pg against ngd) to a few mV, so the ptat drop stays within 1.12 times vt ln 4
xmna ngd ngd ta vss sg13_hv_nmos w=320u l=2u ng=16 ; weak inversion, 640 um2 for the offset of the pair
xmnb pg ng tb vss sg13_hv_nmos w=320u l=2u ng=16 ; matched to xmna

* npn pair
* self-heating is switched off because the kit's thermal node stalls the transient solver at turn-on, and at under 3 uW each the devices heat by less than 0.05 K
* the kit draws each npn13G2 emitter area with 10% sigma, so q1 is sixteen instances and q2 sixty-four,
* which quarters the ptat ratio error against one and four
xq1_01 ta ta vss vss npn13G2 Nx=1 selft=0 ; about 4 uA in sixteen units, 40% of branch a
xq1_02 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_03 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_04 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_05 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_06 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_07 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_08 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_09 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_10 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_11 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_12 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_13 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_14 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_15 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_16 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_01 rb rb vss vss npn13G2 Nx=1 selft=0 ; sixty-four units for the 1:4 area ratio
xq2_02 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_03 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_04 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_05 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_06 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_07 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_08 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_09 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_10 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_11 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_12 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_13 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_14 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_15 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_16 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_17 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_18 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_19 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_20 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_21 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_22 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_23 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_24 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_25 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_26 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_27 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_28 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_29 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_30 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_31 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_32 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_33 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_34 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_35 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_36 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_37 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_38 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_39 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_40 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_41 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_42 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_43 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_44 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_45 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_46 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_47 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_48 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_49 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_50 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_51 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_52 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_53 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_54 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_55 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_56 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_57 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_58 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_59 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_60 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_61 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_62 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_63 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_64 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit

* ptat resistor
* r1 is 9.15 kohm and r2 110.2 kohm at 27 C typical, r1/r2 = 0.083 for a flat setting near zero slope
* at every corner. r1's rhigh shares (0.297 and 0.546) are about twice r2's (0.141 and 0.304), so a sheet
* corner moves the ptat share against r2's own coefficient and each rising setting keeps its slope.
* Each piece is its segment's value less the on-resistance of the switch left closed across the other
* piece, so a segment holds its value in both states. Lengths are (value - heads) / (ohm per um) at
* 27 C typical from a resistance run: rppd w=1u 256.9 ohm/um and 70 ohm, rhigh w=6u 229.7 ohm/um and
* 27 ohm, rhigh w=3u 465.8 ohm/um and 53 ohm.
xr1_p0 tb c0 vss rppd w=1u l=10.16u ; 2.68 kohm, segment 0 less 36 ohm of xs1_p0
xr1_h0 c0 c01 vss rhigh w=6u l=11.56u ; 2.68 kohm, 69 um2
xr1_p1 c01 c1 vss rppd w=1u l=19.02u ; 4.96 kohm, segment 1 less 36 ohm of xs1_p1
xr1_h1 c1 c12 vss rhigh w=6u l=21.45u ; 4.96 kohm, 129 um2, 198 um2 of rhigh in r1
xr1_f c12 rb vss rppd w=1u l=5.34u ; 1.44 kohm remainder

* vbe resistors
* the fixed remainder sits at the branch top, so the segment switches see their sources below 0.35 V
xr2a_f ta af vss rppd w=1u l=237.67u ; 61.13 kohm remainder
xr2a_p0 af a0 vss rppd w=1u l=59.61u ; 15.38 kohm, segment 0 less 152 ohm of xsa_p0
xr2a_h0 a0 a01 vss rhigh w=3u l=32.91u ; 15.38 kohm, 99 um2
xr2a_p1 a01 a1 vss rppd w=1u l=129.60u ; 33.36 kohm, segment 1 less 152 ohm of xsa_p1
xr2a_h1 a1 vss vss rhigh w=3u l=71.52u ; 33.36 kohm, 215 um2, 313 um2 of rhigh in each r2
xr2b_f tb bf vss rppd w=1u l=237.67u ; matched to xr2a_f
xr2b_p0 bf b0 vss rppd w=1u l=59.61u ; matched to xr2a_p0
xr2b_h0 b0 b01 vss rhigh w=3u l=32.91u ; matched to xr2a_h0
xr2b_p1 b01 b1 vss rppd w=1u l=129.60u ; matched to xr2a_p1
xr2b_h1 b1 vss vss rhigh w=3u l=71.52u ; matched to xr2a_h1

* segment switches
* hK closes across segment K's rppd piece, so its rhigh piece is in circuit; pK the other way round
xs1_h0 tb h0 c0 vss sg13_hv_nmos w=48u l=0.45u ng=8 ; 33 ohm at slow_cold with its source at 0.7 V, 0.33% of r1
xs1_p0 c0 p0 c01 vss sg13_hv_nmos w=48u l=0.45u ng=8 ; same as xs1_h0
xs1_h1 c01 h1 c1 vss sg13_hv_nmos w=48u l=0.45u ng=8 ; same as xs1_h0
xs1_p1 c1 p1 c12 vss sg13_hv_nmos w=48u l=0.45u ng=8 ; same as xs1_h0
xsa_h0 af h0 a0 vss sg13_hv_nmos w=10u l=0.45u ng=2 ; 152 ohm at typical with its source at 0.3 V, 0.14% of r2
xsa_p0 a0 p0 a01 vss sg13_hv_nmos w=10u l=0.45u ng=2 ; same as xsa_h0
xsa_h1 a01 h1 a1 vss sg13_hv_nmos w=10u l=0.45u ng=2 ; same as xsa_h0
xsa_p1 a1 p1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; same as xsa_h0
xsb_h0 bf h0 b0 vss sg13_hv_nmos w=10u l=0.45u ng=2 ; matched to xsa_h0
xsb_p0 b0 p0 b01 vss sg13_hv_nmos w=10u l=0.45u ng=2 ; matched to xsa_p0
xsb_h1 b01 h1 b1 vss sg13_hv_nmos w=10u l=0.45u ng=2 ; matched to xsa_h1
xsb_p1 b1 p1 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; matched to xsa_p1

* cascode bias
xmpk nk pg vdd vdd sg13_hv_pmos w=2u l=2u ; quarter unit, 2.7 uA, no cascode so it starts with pg alone
xmnk nk nk vss vss sg13_hv_nmos w=2u l=2u ; mirror input
xmnc pc nk vss vss sg13_hv_nmos w=2u l=2u ; 1:1 sink for the pc diode
xmpd pc pc vdd vdd sg13_hv_pmos w=1u l=4u ; vsg 1.5 V, leaves 0.4 V or more across each source unit

* dominant pole
xcp pg vdd cap_cmim w=40u l=40u ; 2.4 pF, loop gain rolls off from 2.5 MHz ahead of the pair's gate pole
.ends
