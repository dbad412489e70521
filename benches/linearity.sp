ALEC static transfer over all 256 codes into the laser load, one code a period

.include $ROOT/benches/common.inc
.include $ROOT/benches/fs_window.inc
.include $ROOT/spice/alec_array.sp
.include $ROOT/spice/alec.sp
.include $ROOT/benches/core_nodeset.inc
.include $ROOT/benches/tc_nodeset.inc

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
.param tc = 0
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

* decoded lines of codes 1 to 255 and then 0, 60 ns each with 1 ns edges, through the drivers' 1 kOhm;
* a dc sweep of the codes falls back to gmin stepping at nearly every latch flip, so the codes are
* stepped in time and each is read at the end of its period
* ten codes are then held 24 us each and read again, because vcn recovers from a large code step with a
* time constant of up to 6 us and a 2 us hold still reads up to 0.09 LSB off
.include $ROOT/build/benches/linearity_codes.inc
xdrivers dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 driver_resistors

* loose step tolerance; the step is set by the edges' breakpoints, and the readings move by less than
* 0.003 LSB against trtol=50; reltol stays at its default, because 1e-2 left the operating point of two
* slow_cold mismatch samples unsolved
* KLU, about a quarter less CPU than the sparse solver with the readings within 0.0005 LSB; at the default
* gmin the operating point of fast_hot sample 15 failed every stepping method on KLU, and at gmin=1e-11
* all 90 samples solve; with the 32 and 128 unit npn pair five slow_cold samples failed every stepping
* method again at the default iteration limits, and itl1=500 itl2=500 solve them
.option klu trtol=200 reltol=1e-3 vntol=1e-4 abstol=1e-10 gmin=1e-11 itl1=500 itl2=500

.control
save i(vsense) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense) v(fs_window_low) v(fs_window_high)
tran 5n 257.3u 0 2u
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(xdut.ta)) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < vecmax(v(fs_window_low)) or vecmax(i(vsense)) > vecmax(v(fs_window_high))
  echo "error: full scale outside the running window of the core"
end
wrdata linearity.dat i(vsense)
.endc
.end
