ALEC model input: drop of the bench laser against its current, and the gate-line filter resistors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/common.inc

vdd vdd 0 {vdd}
xlaser vdd cathode vcsel
ilaser cathode 0 0

* filter resistors of the bias block, 1 V across each, read at the filter end
* xmct and xmcb draw from icas as well, so R_cn is read at vcn and never at icas
xbias 0 iref icas 0 vgn vcn alec_bias
viref iref 0 1
vicas icas 0 1
vgate vgn 0 0
vcascode vcn 0 0

.control
set num_threads=1
op
print all > resistors.txt
dc ilaser 0 4m 5u
let drop = v(vdd) - v(cathode)
wrdata laser.dat drop
.endc
.end
