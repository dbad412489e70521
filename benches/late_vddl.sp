ALEC start-up at code 255 in a rising setting with vddl arriving 1 ms after vdd

.include $ROOT/benches/common.inc
.include $ROOT/benches/fs_window.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp

.param ramp = 10u
.param ramp_start = 0
.param logic_start = 0
.param logic_on = 1
.param code_on = 1
.param tc = 0
* no running-state nodeset here, because it would also seed the transient's start at zero supply
* the switch gates alone are seeded, which leaves the zero-supply start unique
.include $ROOT/benches/tc_nodeset.inc
.include $ROOT/benches/power_up.inc

.control
save i(vsense) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense) v(fs_window_low) v(fs_window_high) v(vddl)
* the operating point, with vddl present, gives the final value the late run settles to
op
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(xdut.ta) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < vecmax(v(fs_window_low)) or vecmax(i(vsense)) > vecmax(v(fs_window_high))
  echo "error: full scale outside the running window of the core"
end
let final = i(vsense)
set final = "$&final"
* the record runs on past the bypass release that vddl's arrival restarts
let late_record = 1m + 10u + 520e-6
set late_record = "$&late_record"

* vddl arrives 1 ms after vdd, long after the bypass would have fallen, and the array and the
* setting come up together; full scale would then creep to its value through the gate filter
alterparam logic_start = 1m
reset
* a 200 ns largest step, gmin=1e-11 and trtol=1: without trtol=1 the power-up stopped on a
* step-size collapse on the core's sa node 21.6 us in at slow_cold in the 01 and 10 settings, and
* at the default gmin the typical run in the 11 setting stopped in q1 13.5 us in (design notes)
option gmin=1e-11 trtol=1
tran 1u $late_record 0 200n
* the slow corner's vddl ends at exactly 1.08 V
let threshold = 1.08 * (1 - 1e-6)
if vecmax(v(vddl)) < threshold
  echo "error: vddl never reached 1.08 V in the late run"
end
let ready = vecmin(time + 1 * (v(vddl) lt threshold))
let late_error = abs(i(vsense) / $final - 1)
let last_out = vecmax(time * (late_error gt 0.01))
let vddl_late_us = (last_out - ready) * 1e6
* the array can come up before vddl reaches 1.08 V; full scale already held there counts as zero
if vddl_late_us < 0
  let vddl_late_us = 0
end
if late_error[length(late_error) - 1] > 0.01
  let vddl_late_us = (time[length(time) - 1] - ready) * 1e6
end
echo "vddl_late_us = $&vddl_late_us"
wrdata late_vddl.dat i(vsense) v(vddl)
.endc
.end
