alec_sinks segment currents at full-scale segment voltages, for the 256-code transfer

vdd vdd 0 {vdd}

* reference current into the array's own replica diode, irefg and vgn held at its drain
iref vdd vgn 40u
vrep vgn rd 0

* cascode gate from a copy of the bias block's cascode bias
icn vdd vcn 10u
xmct vcn vcn cx 0 sg13_hv_nmos w=8u l=1.5u ng=1
xmcb cx vcn 0 0 sg13_hv_nmos w=0.7u l=2u ng=1

* segment nodes at out = 0.9 V less the steering drop, the lowest of the three corners (fast_hot)
vth th 0 0.813
vlb3 lb3 0 0.856
vlb2 lb2 0 0.878
vlb1 lb1 0 0.889
vlb0 lb0 0 0.894
vst1 th st1 0
vst2 th st2 0
vst3 th st3 0
vst4 th st4 0
vst5 th st5 0
vst6 th st6 0
vst7 th st7 0
vst8 th st8 0
vst9 th st9 0
vst10 th st10 0
vst11 th st11 0
vst12 th st12 0
vst13 th st13 0
vst14 th st14 0
vst15 th st15 0
vsb3 lb3 sb3 0
vsb2 lb2 sb2 0
vsb1 lb1 sb1 0
vsb0 lb0 sb0 0

xdut 0 vgn vcn rd vgn sb0 sb1 sb2 sb3 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 st11 st12 st13 st14 st15 alec_sinks

.control
set num_threads=1
op
let replica = i(vrep)
let total = i(vst1) + i(vst2) + i(vst3) + i(vst4) + i(vst5) + i(vst6) + i(vst7) + i(vst8)
let total = total + i(vst9) + i(vst10) + i(vst11) + i(vst12) + i(vst13) + i(vst14) + i(vst15)
let total = total + i(vsb3) + i(vsb2) + i(vsb1) + i(vsb0)
if replica < 39e-6 or replica > 41e-6
  echo "error: replica current outside 39 to 41 uA"
end
if v(vgn) < 0.5 or v(vgn) > 1.4 or v(vcn) < v(vgn)
  echo "error: gate lines outside their range"
end
if total < 2.2e-3 or total > 2.9e-3
  echo "error: full scale outside 2.2 to 2.9 mA"
end
let vgn_v = v(vgn)
let vcn_v = v(vcn)
let fs_ma = total * 1e3
echo "vgn_v = $&vgn_v"
echo "vcn_v = $&vcn_v"
echo "fs_ma = $&fs_ma"
wrdata segments.dat i(vst1) i(vst2) i(vst3) i(vst4) i(vst5) i(vst6) i(vst7) i(vst8) i(vst9) i(vst10) i(vst11) i(vst12) i(vst13) i(vst14) i(vst15) i(vsb0) i(vsb1) i(vsb2) i(vsb3)
.endc
.end
