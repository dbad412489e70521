ALEC temperature-setting level shifter: break before make at both edges, and the flat state without vddl

.include $ROOT/spice/alec_vddlok.sp

.param logic_on = 1
vdd vdd 0 {vdd}
vddl vddl 0 {vddl * logic_on}
vin drive 0 pwl(0 0 0.5u 0 0.501u {vddl * logic_on} 1u {vddl * logic_on} 1.001u 0)
rin drive in 1k
xlok vdd vddl 0 lok alec_vddlok
xdut vdd vddl 0 in lok hi lo alec_tcshift

* load of each output: the gates of the r2a and r2b segment switches, whose channels sit below 0.35 V,
* of the r1 segment switch near the branch top, and the wire
vch2 channel2 0 0.3
vch1 channel1 0 0.7
xhia channel2 hi channel2 0 sg13_hv_nmos w=10u l=0.45u ng=2
xhib channel2 hi channel2 0 sg13_hv_nmos w=10u l=0.45u ng=2
xhi1 channel1 hi channel1 0 sg13_hv_nmos w=48u l=0.45u ng=8
xloa channel2 lo channel2 0 sg13_hv_nmos w=10u l=0.45u ng=2
xlob channel2 lo channel2 0 sg13_hv_nmos w=10u l=0.45u ng=2
xlo1 channel1 lo channel1 0 sg13_hv_nmos w=48u l=0.45u ng=8
cwhi hi 0 30f
cwlo lo 0 30f

.control
* the gaps are read at 0.3 V, below the hv nmos threshold at every corner, so a falling output is
* counted as on for longer and a rising one as on sooner than the switch itself would be
let level = 0.3
* a 0.1 ns largest step reads the gaps within 10 ps of a 20 ps one, in a fifth of the time
tran 20p 1.5u 0 0.1n
meas tran lo_off when v(lo) = 0.3 fall = 1
meas tran hi_on when v(hi) = 0.3 rise = 1
meas tran hi_off when v(hi) = 0.3 fall = 1
meas tran lo_on when v(lo) = 0.3 rise = 1
let gap_rise_ns = (hi_on - lo_off) * 1e9
let gap_fall_ns = (lo_on - hi_off) * 1e9
let gap_ns = gap_rise_ns
if gap_fall_ns < gap_ns
  let gap_ns = gap_fall_ns
end
let both = (v(hi) lt v(lo)) * v(hi) + (v(hi) ge v(lo)) * v(lo)
let overlap_v = vecmax(both)
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_ns = $&gap_ns"
echo "overlap_v = $&overlap_v"

* edge time: from the input edge until the rising output reaches 90% of vdd
let top = 0.9 * v(vdd)[0]
meas tran hi_up when v(hi) = $&top rise = 1
meas tran lo_up when v(lo) = $&top rise = 1
let edge_rise_ns = (hi_up - 0.5e-6) * 1e9
let edge_fall_ns = (lo_up - 1e-6) * 1e9
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"

* the input edges must have moved both outputs rail to rail
if lo_off < 0.5e-6 or hi_on < 0.5e-6 or hi_off < 1e-6 or lo_on < 1e-6
  echo "error: an output crossed before its input edge"
end
if vecmax(v(hi)) < 0.9 * v(vdd)[0] or v(lo)[length(v(lo)) - 1] < 0.9 * v(vdd)[0]
  echo "error: an output did not reach vdd"
end

* without vddl the shifter must hold lo high and hi low
alterparam logic_on = 0
reset
tran 20p 1.5u 0 0.1n
let flat_lo_v = vecmin(v(lo))
let flat_hi_v = vecmax(v(hi))
echo "flat_lo_v = $&flat_lo_v"
echo "flat_hi_v = $&flat_hi_v"
.endc
.end
