ALEC model input: reference and bias noise ahead of the gate filters, and the filter transfers

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/core_nodeset.inc
.include $ROOT/benches/tc_nodeset.inc
.include $ROOT/benches/common.inc
.include inputs.inc

* core, start-up and bias as in alec, with the unit array as the load of vgn and vcn
.param tc = 0
.subckt reference vdd vss vgn vcn seg
xtc vdd h0 p0 h1 p1 tc_gates setting={tc}
xcore vdd vss iref icas pg pc ng ng ta h0 p0 h1 p1 alec_core
xstart vdd vss ng ta pg pc byp vdd alec_startup
xbias vss iref icas byp vgn vcn alec_bias
xsinks vss vgn vcn iref iref seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg alec_sinks
cw_iref iref vss 50f
cw_icas icas vss 50f
cw_pg pg vss 50f
cw_pc pc vss 50f
cw_ng ng vss 30f
cw_byp byp vss 30f
cw_vgn vgn vss 100f
cw_vcn vcn vss 100f
.ends

vdd vdd 0 dc {vdd} ac 1
vseg seg 0 {segment_voltage}
xdut vdd 0 vgn vcn seg reference
btemp tsense 0 v=temper

* test currents into the filter inputs, one at a time
igate 0 xdut.iref dc 0 ac 1
icascode 0 xdut.icas dc 0 ac 0

.control
op
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(xdut.ta) < 0.4
  echo "error: core branch outside its running window"
end
let gate_voltage = v(vgn)
let cascode_voltage = v(vcn)
echo "gate_voltage = $&gate_voltage"
echo "cascode_voltage = $&cascode_voltage"

ac dec 4 1k 10Meg
let gate_filter = mag(v(vgn) / v(xdut.iref))
wrdata gate_filter.dat gate_filter
alter @igate[acmag] = 0
alter @icascode[acmag] = 1
ac dec 4 1k 10Meg
let cascode_filter = mag(v(vcn) / v(xdut.icas))
wrdata cascode_filter.dat cascode_filter

noise v(xdut.iref) vdd dec 4 1k 10Meg
setplot previous
wrdata gate_input_noise.dat onoise_spectrum

noise v(xdut.icas) vdd dec 4 1k 10Meg
setplot previous
wrdata cascode_input_noise.dat onoise_spectrum
.endc
.end
