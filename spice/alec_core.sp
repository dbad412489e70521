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
* the kit draws each npn13G2 emitter area with 10% sigma, so q1 is thirty-two instances and q2 one hundred
* twenty-eight, which leaves about 2% in their area ratio (10% / sqrt(25.6))
xq1_01 ta ta vss vss npn13G2 Nx=1 selft=0 ; about 4 uA in thirty-two units, 40% of branch a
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
xq1_17 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_18 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_19 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_20 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_21 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_22 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_23 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_24 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_25 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_26 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_27 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_28 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_29 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_30 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_31 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_32 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_001 rb rb vss vss npn13G2 Nx=1 selft=0 ; one hundred twenty-eight units for the 1:4 area ratio
xq2_002 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_003 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_004 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_005 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_006 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_007 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_008 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_009 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_010 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_011 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_012 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_013 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_014 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_015 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_016 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_017 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_018 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_019 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_020 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_021 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_022 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_023 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_024 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_025 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_026 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_027 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_028 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_029 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_030 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_031 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_032 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_033 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_034 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_035 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_036 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_037 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_038 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_039 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_040 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_041 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_042 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_043 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_044 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_045 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_046 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_047 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_048 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_049 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_050 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_051 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_052 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_053 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_054 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_055 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_056 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_057 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_058 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_059 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_060 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_061 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_062 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_063 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_064 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_065 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_066 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_067 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_068 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_069 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_070 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_071 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_072 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_073 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_074 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_075 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_076 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_077 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_078 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_079 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_080 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_081 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_082 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_083 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_084 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_085 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_086 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_087 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_088 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_089 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_090 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_091 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_092 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_093 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_094 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_095 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_096 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_097 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_098 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_099 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_100 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_101 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_102 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_103 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_104 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_105 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_106 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_107 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_108 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_109 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_110 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_111 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_112 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_113 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_114 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_115 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_116 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_117 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_118 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_119 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_120 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_121 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_122 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_123 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_124 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_125 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_126 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_127 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_128 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit

* ptat resistor
* r1 is 8.79 kohm and r2 110.6 kohm at 27 C typical, r1/r2 = 0.0795 for a flat setting near zero slope
* at every corner. r1's rhigh shares (0.287 and 0.539) are about twice r2's (0.136 and 0.301), so a sheet
* corner moves the ptat share against r2's own coefficient and each rising setting keeps its slope.
* Each piece is its segment's value less the on-resistance of the switch left closed across the other
* piece, so a segment holds its value in both states. A piece longer than 21.5 um is split into equal
* strips in series, so the strips stand in one row of about that height. A strip is
* (value / strips - head) / (ohm per um) long at 27 C typical from a resistance run: rppd w=1u
* 256.9 ohm/um and 70 ohm a head, rhigh w=6u 229.7 ohm/um and 27 ohm, rhigh w=3u 465.8 ohm/um and 53 ohm.
xr1_p0 tb c0 vss rppd w=1u l=9.40u ; 2.49 kohm, segment 0 less 36 ohm of xs1_p0
xr1_h0 c0 c01 vss rhigh w=6u l=10.70u ; 2.49 kohm, 64 um2
xr1_p1 c01 c1 vss rppd w=1u l=18.02u ; 4.70 kohm, segment 1 less 36 ohm of xs1_p1
xr1_h1 c1 c12 vss rhigh w=6u l=20.34u ; 4.70 kohm, 122 um2, 186 um2 of rhigh in r1
xr1_f c12 rb vss rppd w=1u l=5.68u ; 1.53 kohm remainder

* vbe resistors
* the fixed remainder sits at the branch top, so the segment switches see their sources below 0.35 V
xr2a_f1 ta r2a_f1 vss rppd w=1u l=19.92u ; 62.25 kohm remainder, twelve strips
xr2a_f2 r2a_f1 r2a_f2 vss rppd w=1u l=19.92u ; strip
xr2a_f3 r2a_f2 r2a_f3 vss rppd w=1u l=19.92u ; strip
xr2a_f4 r2a_f3 r2a_f4 vss rppd w=1u l=19.92u ; strip
xr2a_f5 r2a_f4 r2a_f5 vss rppd w=1u l=19.92u ; strip
xr2a_f6 r2a_f5 r2a_f6 vss rppd w=1u l=19.92u ; strip
xr2a_f7 r2a_f6 r2a_f7 vss rppd w=1u l=19.92u ; strip
xr2a_f8 r2a_f7 r2a_f8 vss rppd w=1u l=19.92u ; strip
xr2a_f9 r2a_f8 r2a_f9 vss rppd w=1u l=19.92u ; strip
xr2a_f10 r2a_f9 r2a_f10 vss rppd w=1u l=19.92u ; strip
xr2a_f11 r2a_f10 r2a_f11 vss rppd w=1u l=19.92u ; strip
xr2a_f12 r2a_f11 af vss rppd w=1u l=19.92u ; strip
xr2a_p0_1 af r2a_p0_1 vss rppd w=1u l=19.04u ; 14.89 kohm, segment 0 less 152 ohm of xsa_p0, three strips
xr2a_p0_2 r2a_p0_1 r2a_p0_2 vss rppd w=1u l=19.04u ; strip
xr2a_p0_3 r2a_p0_2 a0 vss rppd w=1u l=19.04u ; strip
xr2a_h0_1 a0 r2a_h0_1 vss rhigh w=3u l=15.86u ; 14.89 kohm, 95 um2, two strips
xr2a_h0_2 r2a_h0_1 a01 vss rhigh w=3u l=15.86u ; strip
xr2a_p1_1 a01 r2a_p1_1 vss rppd w=1u l=21.22u ; 33.13 kohm, segment 1 less 152 ohm of xsa_p1, six strips
xr2a_p1_2 r2a_p1_1 r2a_p1_2 vss rppd w=1u l=21.22u ; strip
xr2a_p1_3 r2a_p1_2 r2a_p1_3 vss rppd w=1u l=21.22u ; strip
xr2a_p1_4 r2a_p1_3 r2a_p1_4 vss rppd w=1u l=21.22u ; strip
xr2a_p1_5 r2a_p1_4 r2a_p1_5 vss rppd w=1u l=21.22u ; strip
xr2a_p1_6 r2a_p1_5 a1 vss rppd w=1u l=21.22u ; strip
xr2a_h1_1 a1 r2a_h1_1 vss rhigh w=3u l=17.67u ; 33.13 kohm, 212 um2, 307 um2 of rhigh in each r2, four strips
xr2a_h1_2 r2a_h1_1 r2a_h1_2 vss rhigh w=3u l=17.67u ; strip
xr2a_h1_3 r2a_h1_2 r2a_h1_3 vss rhigh w=3u l=17.67u ; strip
xr2a_h1_4 r2a_h1_3 vss vss rhigh w=3u l=17.67u ; strip
xr2b_f1 tb r2b_f1 vss rppd w=1u l=19.92u ; matched to xr2a_f1
xr2b_f2 r2b_f1 r2b_f2 vss rppd w=1u l=19.92u ; strip
xr2b_f3 r2b_f2 r2b_f3 vss rppd w=1u l=19.92u ; strip
xr2b_f4 r2b_f3 r2b_f4 vss rppd w=1u l=19.92u ; strip
xr2b_f5 r2b_f4 r2b_f5 vss rppd w=1u l=19.92u ; strip
xr2b_f6 r2b_f5 r2b_f6 vss rppd w=1u l=19.92u ; strip
xr2b_f7 r2b_f6 r2b_f7 vss rppd w=1u l=19.92u ; strip
xr2b_f8 r2b_f7 r2b_f8 vss rppd w=1u l=19.92u ; strip
xr2b_f9 r2b_f8 r2b_f9 vss rppd w=1u l=19.92u ; strip
xr2b_f10 r2b_f9 r2b_f10 vss rppd w=1u l=19.92u ; strip
xr2b_f11 r2b_f10 r2b_f11 vss rppd w=1u l=19.92u ; strip
xr2b_f12 r2b_f11 bf vss rppd w=1u l=19.92u ; strip
xr2b_p0_1 bf r2b_p0_1 vss rppd w=1u l=19.04u ; matched to xr2a_p0_1
xr2b_p0_2 r2b_p0_1 r2b_p0_2 vss rppd w=1u l=19.04u ; strip
xr2b_p0_3 r2b_p0_2 b0 vss rppd w=1u l=19.04u ; strip
xr2b_h0_1 b0 r2b_h0_1 vss rhigh w=3u l=15.86u ; matched to xr2a_h0_1
xr2b_h0_2 r2b_h0_1 b01 vss rhigh w=3u l=15.86u ; strip
xr2b_p1_1 b01 r2b_p1_1 vss rppd w=1u l=21.22u ; matched to xr2a_p1_1
xr2b_p1_2 r2b_p1_1 r2b_p1_2 vss rppd w=1u l=21.22u ; strip
xr2b_p1_3 r2b_p1_2 r2b_p1_3 vss rppd w=1u l=21.22u ; strip
xr2b_p1_4 r2b_p1_3 r2b_p1_4 vss rppd w=1u l=21.22u ; strip
xr2b_p1_5 r2b_p1_4 r2b_p1_5 vss rppd w=1u l=21.22u ; strip
xr2b_p1_6 r2b_p1_5 b1 vss rppd w=1u l=21.22u ; strip
xr2b_h1_1 b1 r2b_h1_1 vss rhigh w=3u l=17.67u ; matched to xr2a_h1_1
xr2b_h1_2 r2b_h1_1 r2b_h1_2 vss rhigh w=3u l=17.67u ; strip
xr2b_h1_3 r2b_h1_2 r2b_h1_3 vss rhigh w=3u l=17.67u ; strip
xr2b_h1_4 r2b_h1_3 vss vss rhigh w=3u l=17.67u ; strip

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
