ALEC with its decoder on the 50 MHz clock, stepped codes into the laser load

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

* digital clock and codes; reset has 1 ns edges and is asserted again between clock edges
aclock zero dclk clock
vzero zero 0 0
.model clock d_osc(cntl_array = [0 1] freq_array = [50e6 50e6] duty_cycle = 0.5 init_phase = 180)
acodes [c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file = "$ROOT/benches/system_codes.txt")
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vddl} 36.505u {vddl} 36.506u 0)
asample [rst_n] [drst_n] sample
.model sample adc_bridge(in_low = {0.3 * vddl} in_high = {0.7 * vddl})

* registered decoder in Icarus
adecoder [dclk drst_n c7 c6 c5 c4 c3 c2 c1 c0]
+ [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0] decoder
.model decoder d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/alec_decoder_cosim.vvp"]

* decoder outputs: 1 ns edges on vddl, 1 kOhm driver impedance
adrive [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0]
+ [at15 at14 at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 ab3 ab2 ab1 ab0] drive
.model drive dac_bridge(out_low = 0 out_high = {vddl} t_rise = 1n t_fall = 1n)
xdrivers at15 at14 at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 ab3 ab2 ab1 ab0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 driver_resistors

.control
save i(vsense) v(rst_n) v(xdut.ta) v(xdut.xcore.tb) v(xdut.xcore.rb) v(tsense) v(fs_window_low) v(fs_window_high)
tran 10n 38u
let ptat = (v(xdut.xcore.tb) - v(xdut.xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(xdut.ta)) < 0.4
  echo "error: core branch outside its running window"
end
if vecmax(i(vsense)) < vecmax(v(fs_window_low)) or vecmax(i(vsense)) > vecmax(v(fs_window_high))
  echo "error: full scale outside the running window of the core"
end
wrdata system.dat i(vsense) v(rst_n)
.endc
.end
