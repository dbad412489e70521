ALEC quiescent supply current at code 255, array current taken apart

.include $ROOT/benches/common.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 10u {vddl})
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
.param tc = 0
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

.option reltol=1e-4 klu

.control
save i(vdd) i(vddl) i(vsense) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense)
* trtol=1 takes the step down ahead of the start-up's release, as in the start-up deck; without it the
* power-up stalled in q1 at slow_cold with the 32 and 128 unit npn pair
option trtol=1
tran 100n 250u
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
let last = length(ptat) - 1
if ptat[last] < 0.6 or ptat[last] > 1.6 or v(xdut.ta)[last] < 0.4
  echo "error: core branch outside its running window at the end of the record"
end
let supply = -i(vdd) - i(vddl) - i(vsense)
meas tran iq avg supply from = 200u to = 250u
meas tran array avg i(vsense) from = 200u to = 250u
meas tran logic avg i(vddl) from = 200u to = 250u
let iq_ua = iq * 1e6
let array_ma = array * 1e3
let vddl_ua = -logic * 1e6
echo "iq_ua = $&iq_ua"
echo "array_ma = $&array_ma"
echo "vddl_ua = $&vddl_ua"
.endc
.end
