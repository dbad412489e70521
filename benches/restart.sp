ALEC recovery at steady supply from the core's two dead states, code 255

.include $ROOT/benches/common.inc
.include $ROOT/benches/fs_window.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp

.param low_state = 0
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
.param tc = 0
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

* the running-state nodeset of the other benches is left out here, because it would also seed the
* dead state that the transient starts from; the switch gates sit at the same levels in every state
.include $ROOT/benches/tc_nodeset.inc

* zero current, or tops at 0.5 V with the npns nearly off; held for the initial point, then released
.ic v(xdut.ta)={0.5 * low_state} v(xdut.xcore.tb)={0.5 * low_state} v(xdut.xcore.rb)={0.5 * low_state}
+ v(xdut.ng)={0.5 * low_state} v(xdut.pg)={vdd - 0.5 * low_state}

.option reltol=1e-4

.control
save i(vsense) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense) v(xdut.byp) v(fs_window_low) v(fs_window_high)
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

* a 25 ns largest step: at 50 ns the run at ff, 3.6 V and -40 C stopped on a step-size collapse in
* q1 5.8 us in, at 40 ns the one at ss, 3.0 V, -40 C with fast passives, and at 30 ns the one at
* typical with the first drawing of the bias block (design notes)
tran 100n 250u 0 25n
let start_ua = i(vsense)[0] * 1e6
let error = abs(i(vsense) / $final - 1)
meas tran recover when error = 0.01 cross = last
let dead_us = recover * 1e6
if error[length(error) - 1] > 0.01
  let dead_us = 250
end
if start_ua > 0.1 * $final * 1e6
  echo "error: the dead state was not held at the start of the transient"
end
echo "dead_start_ua = $&start_ua"
echo "dead_us = $&dead_us"

* itl2=200 for the low state: at ff, 3.6 V, -40 C gmin stepping meets the start-up's hysteresis near
* gmin=4e-9 and the held point is reached only through source stepping, which ran out of iterations at
* the default 50; 25 ns as above, because at 50 ns the run at ss, 3.0 V, -40 C with fast passives
* stopped on sa
alterparam low_state = 1
reset
option itl2=200
tran 100n 250u 0 25n
let start_ua = i(vsense)[0] * 1e6
let error = abs(i(vsense) / $final - 1)
meas tran recover when error = 0.01 cross = last
let low_us = recover * 1e6
if error[length(error) - 1] > 0.01
  let low_us = 250
end
if start_ua > 0.1 * $final * 1e6
  echo "error: the low state was not held at the start of the transient"
end
echo "low_start_ua = $&start_ua"
echo "low_us = $&low_us"
.endc
.end
