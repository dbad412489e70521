* written here for the fs_split tests: three subcircuits in the form of a signoff cells file, the core
* with schematic lines and with lines in the form of its extracted netlist
.subckt alec_sinks vss vgn vcn iref irefg d
X0 s vgn vss vss sg13_hv_nmos ad=1.5p pd=8.41u w=4u l=2u pre_layout=0
X1 d vcn s vss sg13_hv_nmos w=8u l=1.5u pre_layout=0
X2 net_50_26_86_4 irefg vss vss sg13_hv_nmos ad=1.5p pd=8.41u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X3 iref vcn net_50_26_86_4 vss sg13_hv_nmos ad=2.72p pd=16.68u as=1.5p ps=8.41u w=8u l=1.5u pre_layout=0
X4 net_irefs vcn iref_s vss sg13_hv_nmos w=8u l=1.5u pre_layout=0
.ends alec_sinks
.subckt alec_core vdd vss ta
xmpa sa pg vdd vdd sg13_hv_pmos w=16u l=4u ; unit
xmcb pg pc sb vdd sg13_hv_pmos w=16u l=1u ; cascode
xmpr4 sr4 pg vdd vdd sg13_hv_pmos w=16u l=4u ; output unit
xmcr4 iref pc sr4 vdd sg13_hv_pmos w=16u l=1u ; output cascode
xmps ss pg vdd vdd sg13_hv_pmos w=16u l=4u ; cascode bias output unit
xmcs icas pc ss vdd sg13_hv_pmos w=16u l=1u ; cascode bias output cascode
xmna ngd ngd ta vss sg13_hv_nmos w=160u l=2u ng=8 ; pair
xq1_1 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq1_16 ta ta vss vss npn13G2 Nx=1 selft=0 ; unit
xq2_64 rb rb vss vss npn13G2 Nx=1 selft=0 ; unit
xr1 tb rb vss rppd w=1u l=40u ; resistor
xr2b tb vss vss rppd w=1u l=424u ; resistor
xmpk nk pg vdd vdd sg13_hv_pmos w=2u l=2u ; cascode bias
xcp pg vdd cap_cmim w=40u l=40u ; cap
X20 pg ng tb vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X21 rb rb vss vss npn13g2 nx=1 selft=0
X22 net_70_93_27_4 pg vdd vdd sg13_hv_pmos ad=8.16p pd=48.68u as=4.56p ps=24.38u w=24u l=12u pre_layout=0
X23 net_99_9_121_01 a01 vss rhigh l=15.86u w=3u b=0
X24 a0 p0 a01 vss sg13_hv_nmos ad=1.9p pd=10.76u as=1.9p ps=10.76u w=5u l=0.45u pre_layout=0
X25 pc pc vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
.ends alec_core
.subckt alec_bias vss iref
xmct icas icas cx vss sg13_hv_nmos w=8u l=1.5u ng=1 ; cascode line copy
xmbyc icas byp vcn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; cascode line bypass
X30 cx icas vss vss sg13_hv_nmos ad=0.24p pd=2.08u as=0.24p ps=2.08u w=0.7u l=2u pre_layout=0
X31 iref net_3_1_8_2 vss rhigh l=57.52u w=0.5u b=0
X32 vss vgn cap_cmim w=75u l=75u
.ends alec_bias
