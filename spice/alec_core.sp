.subckt alec_core vdd vss iref pg pc ngd ng ta

* branch sources
* 64 um2 per unit, because the mismatch of the two branch units moves full scale through the ptat drop
xmpa sa pg vdd vdd sg13_hv_pmos w=16u l=4u ; pmos unit, 10 uA
xmca ngd pc sa vdd sg13_hv_pmos w=8u l=0.5u ; unit cascode, gm/id near 9
xcsa sa vdd cap_cmim w=5u l=5u ; 37 fF, see below
xmpb sb pg vdd vdd sg13_hv_pmos w=16u l=4u ; pmos unit, diode through its cascode
xmcb pg pc sb vdd sg13_hv_pmos w=8u l=0.5u ; unit cascode
xcsb sb vdd cap_cmim w=5u l=5u ; 37 fF

* reference output, four units for 40 uA
xmpr1 sr1 pg vdd vdd sg13_hv_pmos w=16u l=4u
xmcr1 iref pc sr1 vdd sg13_hv_pmos w=8u l=0.5u
xmpr2 sr2 pg vdd vdd sg13_hv_pmos w=16u l=4u
xmcr2 iref pc sr2 vdd sg13_hv_pmos w=8u l=0.5u
xmpr3 sr3 pg vdd vdd sg13_hv_pmos w=16u l=4u
xmcr3 iref pc sr3 vdd sg13_hv_pmos w=8u l=0.5u
xmpr4 sr4 pg vdd vdd sg13_hv_pmos w=16u l=4u
xmcr4 iref pc sr4 vdd sg13_hv_pmos w=8u l=0.5u

* nmos pair
* l=2u keeps the drain-voltage offset of the pair (pg against ngd) to a few mV, so the ptat drop stays within 1.12 times vt ln 4
xmna ngd ngd ta vss sg13_hv_nmos w=160u l=2u ng=8 ; weak inversion, gm/id 22 at typical and 19 at fast_hot
xmnb pg ng tb vss sg13_hv_nmos w=160u l=2u ng=8 ; matched to xmna, 320 um2 for low offset

* npn pair
* self-heating is switched off because the kit's thermal node stalls the transient solver at turn-on, and at under 3 uW each the devices heat by less than 0.05 K
* the kit draws each npn13G2 area with 10% sigma, so q1 is 16 instances and q2 64,
* which brings the ptat ratio error from 11% to 2.8%
xq1_01 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_02 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_03 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_04 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_05 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_06 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_07 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_08 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_09 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_10 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_11 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_12 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_13 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_14 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_15 ta ta vss vss npn13G2 Nx=1 selft=0
xq1_16 ta ta vss vss npn13G2 Nx=1 selft=0
xq2_01 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_02 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_03 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_04 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_05 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_06 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_07 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_08 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_09 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_10 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_11 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_12 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_13 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_14 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_15 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_16 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_17 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_18 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_19 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_20 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_21 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_22 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_23 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_24 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_25 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_26 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_27 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_28 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_29 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_30 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_31 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_32 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_33 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_34 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_35 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_36 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_37 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_38 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_39 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_40 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_41 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_42 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_43 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_44 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_45 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_46 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_47 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_48 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_49 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_50 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_51 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_52 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_53 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_54 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_55 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_56 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_57 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_58 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_59 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_60 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_61 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_62 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_63 rb rb vss vss npn13G2 Nx=1 selft=0
xq2_64 rb rb vss vss npn13G2 Nx=1 selft=0

* ptat and vbe resistors
xr1 tb rb vss rppd w=1u l=36.4u ; 10.9 kohm, ptat drop 39 mV at 3.7 uA
xr2a ta vss vss rppd w=1u l=429u ; 112 kohm, r1/r2 = 0.097 for flat iref at 27 C
xr2b tb vss vss rppd w=1u l=429u ; matched to xr2a

* cascode bias
xmpk nk pg vdd vdd sg13_hv_pmos w=4u l=4u ; quarter unit, 2.7 uA, no cascode so it starts with pg alone
xmnk nk nk vss vss sg13_hv_nmos w=2u l=2u ; mirror input
xmnc pc nk vss vss sg13_hv_nmos w=2u l=2u ; 1:1 sink for the pc diode
xmpd pc pc vdd vdd sg13_hv_pmos w=1u l=4u ; vsg 1.5 V, leaves 0.4 V or more across each source unit

* dominant pole
xcp pg vdd cap_cmim w=40u l=40u ; 2.4 pF, loop gain rolls off from 2.5 MHz ahead of the pair's gate pole
.ends
