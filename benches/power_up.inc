* supply ramp, vddl, static code lines, setting lines, DUT and laser of the power-up decks
* (startup, power_off); the including deck sets ramp, ramp_start, logic_start, logic_on, code_on and tc
vdd vdd 0 dc {vdd} pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {vdd})
vramp ramp_time 0 {ramp}
vddl vddl 0 dc {vddl} pwl(0 0 {logic_start} 0 {logic_start + 10u} {logic_on * vddl})
bline level 0 v = v(vddl) * {code_on}
xlines level t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 static_lines
xtc vddl tc0 tc1 tc_lines setting={tc}
xdut vdd vddl 0 out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tc0 tc1 alec
xlaser vdd sense vcsel
vsense sense out 0
btemp tsense 0 v=temper

* gear with the default sparse solver: with the extracted array and the 140 kohm vcn filter, KLU or
* reltol=1e-3 left one corner's transient with "timestep too small" (design notes)
.option reltol=1e-4 method=gear
