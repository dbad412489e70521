ALEC full-scale change with the output node from 0.9 to 2.5 V

.include $ROOT/benches/common.inc
.include $ROOT/benches/fs_window.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp
.include $ROOT/benches/core_nodeset.inc
.include $ROOT/benches/tc_nodeset.inc

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
.param tc = 0
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
vout force 0 1.5
vsense force out 0
btemp tsense 0 v=temper

.control
dc vout 0.9 2.5 0.02
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(xdut.ta)) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < vecmax(v(fs_window_low)) or vecmax(i(vsense)) > vecmax(v(fs_window_high))
  echo "error: full scale outside the running window of the core"
end

let lsb = mean(i(vsense)) / 255
let fs_shift_lsb = (vecmax(i(vsense)) - vecmin(i(vsense))) / lsb
let fs_at_0v9_ma = i(vsense)[0] * 1e3
echo "fs_shift_lsb = $&fs_shift_lsb"
echo "fs_at_0v9_ma = $&fs_at_0v9_ma"
wrdata compliance.dat i(vsense)
.endc
.end
