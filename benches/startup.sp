ALEC start-up after a supply ramp (10 us unless set) at code 255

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
save i(vsense) v(vdd) v(ramp_time) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(xdut.xstart.vref) v(tsense) v(fs_window_low) v(fs_window_high)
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
set ramp_us = "$&ramp_us"
let final_ma = final * 1e3
echo "final_ma = $&final_ma"

* trtol=1 takes the step down ahead of the start-up's release, whose hysteresis flip otherwise
* stalled the power-up in q1 at slow_cold in the 10 setting
option trtol=1
tran 50n $record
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

.endc
.end
