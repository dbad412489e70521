ALEC full-scale drift from -40 to 85 C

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
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

.control
dc temp -40 85 5
* the running-window check is counted here rather than voiding the run, so that a core held in its
* low state fails the core_window row with a value
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
let outside = (ptat lt 0.6) or (ptat gt 1.6) or (v(xdut.ta) lt 0.4) or (i(vsense) lt v(fs_window_low)) or (i(vsense) gt v(fs_window_high))
let window_misses = mean(outside) * length(outside)
echo "window_misses = $&window_misses"

meas dc fs_at_27 find i(vsense) at=27
let drift = abs(i(vsense) / fs_at_27 - 1) * 100
let fs_drift_pct = vecmax(drift)
let last = length(drift) - 1
let fs_cold_ma = i(vsense)[0] * 1e3
let fs_27_ma = fs_at_27 * 1e3
let fs_hot_ma = i(vsense)[last] * 1e3
echo "fs_drift_pct = $&fs_drift_pct"
echo "fs_cold_ma = $&fs_cold_ma"
echo "fs_27_ma = $&fs_27_ma"
echo "fs_hot_ma = $&fs_hot_ma"

* end-point slope, and the largest departure from the line through the end points
let span = v(tsense)[last] - v(tsense)[0]
let slope_pct_k = (i(vsense)[last] - i(vsense)[0]) / (span * fs_at_27) * 100
let line = i(vsense)[0] + (i(vsense)[last] - i(vsense)[0]) * (v(tsense) - v(tsense)[0]) / span
let line_error_pct = vecmax(abs(i(vsense) - line)) / fs_at_27 * 100
echo "slope_pct_k = $&slope_pct_k"
echo "line_error_pct = $&line_error_pct"
wrdata tempco.dat i(vsense)

* flat setting at 27 C in the same run, for the shift of the 27 C value
if v(setting)[0] > 0
  set fs_27 = "$&fs_at_27"
  alterparam tc = 0
  reset
  dc temp 27 27 1
  let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
  if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(xdut.ta)) < 0.4
    echo "error: core branch outside its running window in the flat setting"
  end
  if vecmin(i(vsense) - v(fs_window_low)) < 0 or vecmax(i(vsense) - v(fs_window_high)) > 0
    echo "error: full scale outside the running window of the core in the flat setting"
  end
  let flat_27 = vecmax(i(vsense))
  let flat_27_ma = flat_27 * 1e3
  let fs27_shift_pct = ($fs_27 / flat_27 - 1) * 100
  echo "flat_27_ma = $&flat_27_ma"
  echo "fs27_shift_pct = $&fs27_shift_pct"
end
.endc
.end
