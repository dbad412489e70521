ALEC power-up at code 0 with vddl absent (off_case 1), 100 us late (2) or up before vdd (3)

.include $ROOT/benches/common.inc
.include $ROOT/benches/fs_window.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp

* one case a run, so that the three records run side by side
.param off_case = 1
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
.csparam off_case_set = {off_case}

.control
save i(vsense) v(ramp_time) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense) v(fs_window_low) v(fs_window_high)
* the running state at code 255 first, as the startup deck checks it, before the case is set
op
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(xdut.ta) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < vecmax(v(fs_window_low)) or vecmax(i(vsense)) > vecmax(v(fs_window_high))
  echo "error: full scale outside the running window of the core"
end
let record = v(ramp_time) + 240e-6
set record = "$&record"
if off_case_set <> 1 and off_case_set <> 2 and off_case_set <> 3
  echo "error: off_case must be 1, 2 or 3"
end

alterparam code_on = 0
if off_case_set = 1
  alterparam logic_on = 0
end
if off_case_set = 2
  alterparam logic_start = 110u
end
if off_case_set = 3
  alterparam ramp_start = 30u
end
reset
* a 50 ns largest step at gmin=1e-11: without a bound the vddl-first run at fast_hot stopped on a
* step-size collapse, and at 50 ns and the default gmin the vddl-absent and late runs at slow_cold
* stopped in q1 with the larger core
option gmin=1e-11
tran 100n $record 0 50n
let off_ua = vecmax(i(vsense)) * 1e6
echo "off_ua = $&off_ua"
.endc
.end
