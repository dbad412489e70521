ALEC start-up after a supply ramp (10 us unless set) at code 255, and in a rising setting with vddl 1 ms late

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
save i(vsense) v(vdd) v(ramp_time) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(xdut.xstart.vref) v(tsense) v(fs_window_low) v(fs_window_high) v(vddl) v(setting)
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
* the record runs on past the release of byp, about 385 us after the core starts at slow_cold
let record = v(ramp_time) + 590e-6
let ramp_us = v(ramp_time) * 1e6
set record = "$&record"
* the late-vddl record runs on past the bypass release that vddl's arrival restarts
let late_record = 1m + 10u + 520e-6
set late_record = "$&late_record"
set ramp_us = "$&ramp_us"
let final_ma = final * 1e3
echo "final_ma = $&final_ma"

* trtol=1 takes the step down ahead of the start-up's release, whose hysteresis flip otherwise
* stalled the power-up in q1 at slow_cold in the 10 setting; the late-vddl run keeps the default
option trtol=1
tran 50n $record
option trtol=7
let vce_max_v = vecmax(v(xdut.ta))
if vecmax(v(xdut.xcore.rb)) > vce_max_v
  let vce_max_v = vecmax(v(xdut.xcore.rb))
end
if vecmax(v(xdut.xstart.vref)) > vce_max_v
  let vce_max_v = vecmax(v(xdut.xstart.vref))
end
echo "vce_max_v = $&vce_max_v"
let error = abs(i(vsense) / $final - 1)
meas tran settle when error = 0.01 cross = last
let settle_us = settle * 1e6
if error[length(error) - 1] > 0.01
  let settle_us = $record * 1e6
end
let settle_after_ramp_us = settle_us - $ramp_us
echo "settle_us = $&settle_us"
echo "settle_after_ramp_us = $&settle_after_ramp_us"

* a record that never rises above the final value has no overshoot
let overshoot_pct = (vecmax(i(vsense)) / $final - 1) * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
echo "overshoot_pct = $&overshoot_pct"
wrdata startup.dat i(vsense) v(vdd)

* a rising setting also runs vddl 1 ms late at code 255, because a vddl arriving after the bypass
* has fallen releases the array and the setting together, and full scale would then creep to its
* value through the gate filter; the power-ups at code 0 are the power_off deck's
if v(setting)[0] > 0
  alterparam logic_start = 1m
  reset
  * a 200 ns largest step and gmin=1e-11: at 1 us the run at slow_cold in the 11 setting stopped on
  * a step-size collapse about 21 us in, as the start-up released the core, with trtol=1 as well,
  * and at 200 ns alone the typical run stopped in q1 13.5 us in
  option gmin=1e-11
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
  wrdata startup_late.dat i(vsense) v(vddl)
end
.endc
.end
