ALEC core loop gain, broken between the branch A diode and the NMOS pair gate line

.include $ROOT/benches/common.inc

.param tc = 0
xtc vdd h0 p0 h1 p1 tc_gates setting={tc}
xcore vdd 0 iref icas pg pc ngd ng ta h0 p0 h1 p1 alec_core
xstart vdd 0 ng ta pg pc byp vdd alec_startup
xbias 0 iref icas byp vgn vcn alec_bias

* the array's four replica units, the load of iref
xreplica iref vcn kit_replica

vdd vdd 0 {vdd}
btemp tsense 0 v=temper

* wire loads as in the parent
cw_iref iref 0 50f
cw_icas icas 0 50f
cw_pg pg 0 50f
cw_pc pc 0 50f
cw_ng ng 0 30f
cw_byp byp 0 30f
cw_vgn vgn 0 100f
cw_vcn vcn 0 100f

* double injection at the break, voltage run then current run
.param inject_current = 0
vbreak ngd ng dc 0 ac {1 - inject_current}
ibreak 0 ng dc 0 ac {inject_current}

* the core also has a zero-current solution, so steer the operating point to the running one
.nodeset v(ta)=0.7 v(xcore.tb)=0.7 v(xcore.rb)=0.66 v(ng)=1.45 v(ngd)=1.45 v(pg)=2.2 v(pc)=1.8
.option reltol=1e-4

.control
op
let ptat = (v(xcore.tb) - v(xcore.rb)) / (8.617e-5 * (v(tsense) + 273.15) * ln(4))
if ptat < 0.6 or ptat > 1.6 or v(ta) < 0.4
  echo "error: core branch outside its running window"
end
if v(byp) > 0.5 * v(vdd)
  echo "error: filter bypass still closed at the operating point"
end
let ptat_ratio = ptat
echo "ptat_ratio = $&ptat_ratio"

ac dec 20 1 1g
let forward = v(ng)
let return = v(ngd)
set voltage_run = $curplot

alterparam inject_current = 1
reset
ac dec 20 1 1g
let through = i(vbreak)
let tv = {$voltage_run}.return / {$voltage_run}.forward
let ti = through / (through + 1)
let loop = 1 - 1 / (1 / (1 - tv) + 1 / (1 - ti))
let loop_db = db(loop)
let peak_db = vecmax(loop_db)
let dc_db = loop_db[0]
let margin_db = -peak_db
echo "loop_dc_db = $&dc_db"
echo "margin_db = $&margin_db"
.endc
.end
