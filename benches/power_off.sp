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
* no running-state nodeset here, because it would also seed the transient's start at zero supply
* the switch gates alone are seeded, which leaves the zero-supply start unique
.include $ROOT/benches/tc_nodeset.inc
vdd vdd 0 dc {vdd} pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
vramp ramp_time 0 {ramp}
vddl vddl 0 dc {vddl} pwl(0 0 {logic_start} 0 {logic_start + 10u} {logic_on * vddl})
bline level 0 v = v(vddl) * {code_on}
xlines level t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
.param tc = 0
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper
vcase off_case 0 {off_case}

* gear with the default sparse solver: with the extracted array and the 140 kohm vcn filter, KLU or
* reltol=1e-3 left one corner's transient with "timestep too small" (design notes)
.option reltol=1e-4 method=gear

.control
save i(vsense) v(ramp_time) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense) v(fs_window_low) v(fs_window_high) v(off_case)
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
* the case is read from a source, whose node voltage can sit a few ulp off the integer
let offcase = floor(v(off_case) + 0.5)
if offcase < 1 or offcase > 3 or abs(v(off_case) - offcase) > 0.01
  echo "error: off_case must be 1, 2 or 3"
end

alterparam code_on = 0
if offcase = 1
  alterparam logic_on = 0
end
if offcase = 2
  alterparam logic_start = 110u
end
if offcase = 3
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
