ALEC full-scale drift from -40 to 85 C

.include $ROOT/benches/common.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp
.include $ROOT/benches/core_nodeset.inc

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

.control
dc temp -40 85 5
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(xdut.ta)) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < 1.8e-3 or vecmax(i(vsense)) > 3.3e-3
  echo "error: full scale outside the running window of the core"
end

meas dc fs_at_27 find i(vsense) at=27
let drift = abs(i(vsense) / fs_at_27 - 1) * 100
let fs_drift_pct = vecmax(drift)
let fs_cold_ma = i(vsense)[0] * 1e3
let fs_hot_ma = i(vsense)[length(drift) - 1] * 1e3
echo "fs_drift_pct = $&fs_drift_pct"
echo "fs_cold_ma = $&fs_cold_ma"
echo "fs_hot_ma = $&fs_hot_ma"
wrdata tempco.dat i(vsense)
.endc
.end
