ALEC output current noise at code 255

.include $ROOT/benches/common.inc
.include $ROOT/benches/fs_window.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp
.include $ROOT/benches/core_nodeset.inc
.include $ROOT/benches/tc_nodeset.inc

vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vddl}
xlines vddl t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
.param tc = 0
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec

* laser current read through a 0 V source, as 1 V per ampere
xlaser vdd sense vcsel
vsense sense out 0
hsense isense 0 vsense 1
btemp tsense 0 v=temper

.control
op
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(xdut.ta) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < vecmax(v(fs_window_low)) or vecmax(i(vsense)) > vecmax(v(fs_window_high))
  echo "error: full scale outside the running window of the core"
end
let fs_ma = i(vsense) * 1e3
echo "fs_ma = $&fs_ma"

noise v(isense) vdd dec 20 1k 20Meg
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
setplot noise2
let integrated_ua = onoise_total * 1e6
echo "integrated_ua = $&integrated_ua"

noise v(isense) vdd lin 1 1Meg 1Meg 1
setplot noise3
let density_pa = onoise_spectrum * 1e12
echo "density_pa = $&density_pa"
print all > noise_devices.txt
.endc
.end
