* written here for the model tests: the schematic array, whose devices sit in the unit subcircuit
.subckt alec_sinks vss vgn vcn sb0
xu_00_00 sb0 vgn vcn vss alec_sinks_unit
xring_00 vss vss vss vss alec_sinks_unit
.ends

.subckt alec_sinks_unit d vgn vcn vss
xmsink s vgn vss vss sg13_hv_nmos w=4u l=2u ng=1 ; sink
xmcasc d vcn s vss sg13_hv_nmos w=8u l=1.5u ng=1 ; cascode
.ends
