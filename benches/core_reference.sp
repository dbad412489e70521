ALEC reference core alone, iref from -40 to 85 C in the flat temperature setting

.param vload = 0.9
vdd vdd 0 {vdd}
xcore vdd 0 iref icas pg pc ng ng ta h0 p0 h1 p1 alec_core
btemp tsense 0 v=temper

* flat setting, both segments on their rppd pieces
vh0 h0 0 0
vp0 p0 0 {vdd}
vh1 h1 0 0
vp1 p1 0 {vdd}

* iref into a source at the replica's gate voltage (0.85 to 0.98 V over the corners) and icas into
* one at the cascode bias's diode voltage
vload iref 0 {vload}
vcas icas 0 1.35

* with no start-up beside it the core's zero-current state is a valid answer, so steer the
* operating point to the running one and check the branch below
.nodeset v(ta)=0.7 v(xcore.tb)=0.7 v(xcore.rb)=0.66 v(ng)=1.45 v(pg)={vdd - 1.1} v(pc)={vdd - 1.5}
.option reltol=1e-4

.control
dc temp -40 85 5
let ptat = (v(xcore.tb) - v(xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if vecmin(ptat) < 0.6 or vecmax(ptat) > 1.6 or vecmin(v(ta)) < 0.4
  echo "error: core branch outside its running window"
end
* 40 uA at typical, 33 to 50 uA over the corners and settings
if vecmin(i(vload)) < 20e-6 or vecmax(i(vload)) > 60e-6
  echo "error: iref outside the running window of the core"
end

meas dc iref_at_27 find i(vload) at=27
let drift = abs(i(vload) - iref_at_27) / iref_at_27 * 100
let tempco_pct = vecmax(drift)
let iref_27_ua = iref_at_27 * 1e6
echo "iref_27_ua = $&iref_27_ua"
echo "tempco_pct = $&tempco_pct"
.endc
.end
