ALEC reference core alone, iref from -40 to 85 C in one temperature setting

.include $ROOT/benches/fs_window.inc

.param tc = 0
.param iref_nominal = 40u
.param vload = 0.9
vdd vdd 0 {vdd}
xcore vdd 0 iref icas pg pc ng ng ta h0 p0 h1 p1 alec_core
* lok tied high, as with vddl present
xstart vdd 0 ng ta pg pc byp vdd alec_startup
btemp tsense 0 v=temper

* switch gates straight from the setting
vh0 h0 0 {vdd * (tc - 2 * floor(tc / 2))}
vp0 p0 0 {vdd * (1 - tc + 2 * floor(tc / 2))}
vh1 h1 0 {vdd * floor(tc / 2)}
vp1 p1 0 {vdd * (1 - floor(tc / 2))}

* iref into a source at the replica's gate voltage (0.85 to 0.98 V over the corners); the cascoded
* output moves by well under 0.1% over that range
vload iref 0 {vload}
cw_iref iref 0 50f
cw_pg pg 0 50f
cw_pc pc 0 50f
cw_ng ng 0 30f
cw_byp byp 0 30f

* icas into a source at the cascode bias's diode voltage, 1.31 to 1.41 V over the corners at the
* operating point of the loop bench
vcas icas 0 1.35

* the whole DAC's full-scale window scaled to iref
bwindow_low iref_window_low 0 v = v(fs_window_low) * {iref_nominal / 2.55e-3}
bwindow_high iref_window_high 0 v = v(fs_window_high) * {iref_nominal / 2.55e-3}

* the core also has a zero-current solution, so steer the operating point to the running one
.nodeset v(ta)=0.7 v(xcore.tb)=0.7 v(xcore.rb)=0.66 v(ng)=1.45 v(pg)={vdd - 1.1} v(pc)={vdd - 1.5}
.option reltol=1e-4

.control
dc temp -40 85 5
let ptat = (v(xcore.tb) - v(xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(ta)) < 0.4
  echo "error: core branch outside its running window"
end

if vecmin(i(vload) - v(iref_window_low)) < 0 or vecmax(i(vload) - v(iref_window_high)) > 0
  echo "error: iref outside the running window of the core"
end

meas dc iref_at_27 find i(vload) at=27
let last = length(ptat) - 1
let span = v(tsense)[last] - v(tsense)[0]
let slope_pct_k = (i(vload)[last] - i(vload)[0]) / (span * iref_at_27) * 100
let nominal_pct_k = 0.05 * v(setting)[0]
let slope_error_pct_k = abs(slope_pct_k - nominal_pct_k)
let iref_27_ua = iref_at_27 * 1e6
echo "iref_27_ua = $&iref_27_ua"
echo "slope_pct_k = $&slope_pct_k"
echo "slope_error_pct_k = $&slope_error_pct_k"
wrdata reference.dat i(vload)
.endc
.end
