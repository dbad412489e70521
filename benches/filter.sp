alec_bias output current noise of the full-scale array at 1 MHz, biased through the gate and cascode filters

.include $ROOT/benches/common.inc

vdd vdd 0 dc {vdd} ac 1

* noiseless reference and cascode bias currents, as the core delivers them
iref vdd iref 40u
icas vdd icas 10u
vbyp byp 0 0
xbias 0 iref icas byp vgn vcn alec_bias

* four replica units, diode-connected through the cascode
vreplica iref replica 0
xreplica replica vcn kit_replica

* array units
.subckt units2 drain vgn vcn
xu1 drain vgn vcn kit_unit
xu2 drain vgn vcn kit_unit
.ends

.subckt units4 drain vgn vcn
xu1 drain vgn vcn units2
xu2 drain vgn vcn units2
.ends

.subckt units8 drain vgn vcn
xu1 drain vgn vcn units4
xu2 drain vgn vcn units4
.ends

.subckt units16 drain vgn vcn
xu1 drain vgn vcn units8
xu2 drain vgn vcn units8
.ends

* 255 units at full scale: fifteen thermometer segments and the binary ones
xt1 th vgn vcn units16
xt2 th vgn vcn units16
xt3 th vgn vcn units16
xt4 th vgn vcn units16
xt5 th vgn vcn units16
xt6 th vgn vcn units16
xt7 th vgn vcn units16
xt8 th vgn vcn units16
xt9 th vgn vcn units16
xt10 th vgn vcn units16
xt11 th vgn vcn units16
xt12 th vgn vcn units16
xt13 th vgn vcn units16
xt14 th vgn vcn units16
xt15 th vgn vcn units16
xb3 lb3 vgn vcn units8
xb2 lb2 vgn vcn units4
xb1 lb1 vgn vcn units2
xb0 lb0 vgn vcn kit_unit

* segment nodes at out = 0.9 V less the steering drop, as in the segments bench
* the binary segments sit on small sources above th, so the whole full-scale current returns through vhold
vhold th 0 0.813
vlb3 lb3 th 0.043
vlb2 lb2 th 0.065
vlb1 lb1 th 0.076
vlb0 lb0 th 0.081
hsense isense 0 vhold 1

* gate lines start near their running values, because from zero the operating point needs gmin
* stepping and the rhigh strips warn of vmax on every step of it
.nodeset v(iref)=0.92 v(replica)=0.92 v(vgn)=0.92 v(vcn)=1.36

.control
set num_threads=1
op
let replica_ua = i(vreplica) * 1e6
let fs_ma = -i(vhold) * 1e3
let vgn_v = v(vgn)
let vcn_v = v(vcn)
if replica_ua < 39 or replica_ua > 41
  echo "error: replica current outside 39 to 41 uA"
end
if vgn_v < 0.5 or vgn_v > 1.4 or vcn_v < vgn_v or vcn_v > 2.2
  echo "error: gate lines outside their range"
end
if fs_ma < 2.2 or fs_ma > 2.9
  echo "error: full scale outside 2.2 to 2.9 mA"
end
echo "replica_ua = $&replica_ua"
echo "vgn_v = $&vgn_v"
echo "vcn_v = $&vcn_v"
echo "fs_ma = $&fs_ma"

noise v(isense) vdd lin 1 1Meg 1Meg 1
setplot noise1
if length(onoise_spectrum) ne 1
  echo "error: the noise analysis gave no density at 1 MHz"
end
let density_pa = onoise_spectrum * 1e12
if density_pa le 0
  echo "error: noise density at 1 MHz is not positive"
end
echo "density_pa = $&density_pa"
print all > noise_devices.txt
.endc
.end
