ALEC model input: drop of the bench laser against its current, and the gate-line filter resistors

.include $SIGNOFF_HEADER
.include $ROOT/benches/common.inc
.include resistors.inc

vdd vdd 0 {vdd}
xlaser vdd cathode vcsel
ilaser cathode 0 0

.control
op
print all > resistors.txt
dc ilaser 0 4m 5u
let drop = v(vdd) - v(cathode)
wrdata laser.dat drop
.endc
.end
