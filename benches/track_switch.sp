ALEC full scale through a change of the temperature setting at code 255, from tc to tc_to and back

.include $ROOT/benches/common.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp
.include $ROOT/benches/core_nodeset.inc
.include $ROOT/benches/tc_nodeset.inc

.param tc = 0
.param tc_to = 3
.param switch_up = 20u
.param switch_down = 2.07m
.param record = 4.12m
.param to_bit1 = {floor(tc_to / 2)}
.param to_bit0 = {tc_to - 2 * to_bit1}
.param from_bit1 = {floor(tc / 2)}
.param from_bit0 = {tc - 2 * from_bit1}

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

* setting pins with 1 ns edges through the 1 kOhm of a logic driver
vshape shape 0 pwl(0 0 {switch_up} 0 {switch_up + 1n} 1 {switch_down} 1 {switch_down + 1n} 0)
bd0 d0 0 v = v(vddl) * ({from_bit0} + ({to_bit0} - {from_bit0}) * v(shape))
bd1 d1 0 v = v(vddl) * ({from_bit1} + ({to_bit1} - {from_bit1}) * v(shape))
rd0 d0 tc0 1k
rd1 d1 tc1 1k

.option reltol=1e-4 method=gear
.csparam start_setting = {tc}
.csparam new_setting = {tc_to}
.csparam record_s = {record}
.csparam up_s = {switch_up}
.csparam down_s = {switch_down}

.control
save i(vsense) v(vdd) v(xdut.byp) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense)
save v(xdut.h0) v(xdut.p0) v(xdut.h1) v(xdut.p1)

* both settings are read before the first reset, which evaluates the parameters again from the altered tc
let first_setting = start_setting
let second_setting = new_setting

* settled full scale in the new setting
alterparam tc = $&second_setting
reset
op
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(xdut.ta) < 0.4
  echo "error: core branch outside its running window in the new setting"
end
let fs_to = i(vsense)
set fs_to = "$&fs_to"

* the record starts from its own operating point in the starting setting, which gives fs_from
* a 10 us largest step is enough, because the edges are breakpoints and the settling after them
* has a time constant of 100 us or more
alterparam tc = $&first_setting
reset
tran 1u $&record_s 0 10u
let ptat = (v(xdut.xcore.tb)[0] - v(xdut.xcore.rb)[0]) / (8.617e-5 * (v(tsense)[0] + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(xdut.ta)[0] < 0.4
  echo "error: core branch outside its running window in the starting setting"
end

* switch gates in the starting setting, the new one and the starting one again
let seen = (v(xdut.h0) - v(xdut.p0) + 2 * (v(xdut.h1) - v(xdut.p1)) + 3 * v(vdd)) / (2 * v(vdd))
let before_s = up_s / 2
let during_s = down_s - 10e-6
let after_s = record_s - 10e-6
meas tran seen_before find seen at = $&before_s
meas tran seen_during find seen at = $&during_s
meas tran seen_after find seen at = $&after_s
let seen_error = abs(seen_before - first_setting) + abs(seen_during - second_setting) + abs(seen_after - first_setting)
if seen_error > 0.1 or abs(seen_during - seen_before) < 0.9
  echo "error: the switch gates do not show a change from the starting setting to the new one and back"
end

* break before make: the lower of a segment's two gates, at its highest over the record, must stay
* below the switch threshold, as in the shifter's own bench
let both0 = (v(xdut.h0) lt v(xdut.p0)) * v(xdut.h0) + (v(xdut.h0) ge v(xdut.p0)) * v(xdut.p0)
let both1 = (v(xdut.h1) lt v(xdut.p1)) * v(xdut.h1) + (v(xdut.h1) ge v(xdut.p1)) * v(xdut.p1)
let overlap_v = vecmax(both0)
if vecmax(both1) > overlap_v
  let overlap_v = vecmax(both1)
end
echo "overlap_v = $&overlap_v"

let fs_from = i(vsense)[0]
let supply = v(vdd)[0]
let fs_to = $fs_to
let switch_up_s = up_s
let switch_down_s = down_s
let fs_from_ma = fs_from * 1e3
let fs_to_ma = fs_to * 1e3
echo "fs_from_ma = $&fs_from_ma"
echo "fs_to_ma = $&fs_to_ma"
print fs_from fs_to supply switch_up_s switch_down_s > track_levels.txt
wrdata track_switch.dat i(vsense) v(xdut.byp)
.endc
.end
