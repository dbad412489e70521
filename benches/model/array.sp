ALEC model input: unit array at code 255 on ideal gate lines

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/common.inc
.include $ROOT/spice/alec_array.sp
.include inputs.inc

vdd vdd 0 dc {vdd} ac 0
vddl vddl 0 {vddl}
vgn vgn 0 dc {gate_voltage} ac 0
vcn vcn 0 dc {cascode_voltage} ac 0
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
* replica units off, as ideal sources hold both gate lines
xarray vdd vddl 0 vgn vcn 0 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lok alec_array

* laser current read through a 0 V source, as 1 V per ampere; vshift moves the out node
xlaser vdd sense vcsel
vsense sense shifted 0
vshift shifted out dc 0 ac 0
hsense isense 0 vsense 1

.control
op
if i(vsense) < 1.8e-3 or i(vsense) > 3.3e-3
  echo "error: full scale outside the running window of the core"
end
let full_scale_a = i(vsense)
let out_voltage = v(out)
let segment_voltage = v(xarray.st15)
echo "full_scale_a = $&full_scale_a"
echo "out_voltage = $&out_voltage"
echo "segment_voltage = $&segment_voltage"

noise v(isense) vdd dec 4 1k 10Meg
setplot previous
wrdata array_noise.dat onoise_spectrum

* transconductance of each gate line, one test source at a time
alter @vgn[acmag] = 1
ac dec 4 1k 10Meg
let gate_gm = mag(i(vsense))
wrdata gate_gm.dat gate_gm
alter @vgn[acmag] = 0
alter @vcn[acmag] = 1
ac dec 4 1k 10Meg
let cascode_gm = mag(i(vsense))
wrdata cascode_gm.dat cascode_gm

* output conductance, with out raised above its full-scale voltage
dc vshift 0 -0.8 -0.05
wrdata out_sweep.dat v(out) i(vsense)
.endc
.end
