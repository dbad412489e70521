ALEC static transfer over all 256 codes into the laser load

.include $ROOT/benches/common.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

* swept code, split into lines as the decoder would
vcode code 0 0
xlines vddl code t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 swept_lines

.control
dc vcode 0 255 1
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.8 or vecmax(ptat) > 1.2 or vecmin(v(xdut.ta)) < 0.4
  echo "error: core branch outside its running window"
end
wrdata linearity.dat i(vsense)
let fs_ma = i(vsense)[255] * 1e3
echo "fs_ma = $&fs_ma"
.endc
.end
