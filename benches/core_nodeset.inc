* starting point of the core's running state; the self-biased core has a zero-current solution too,
* and gmin stepping alone can fail to reach the running one with mismatch at slow_cold
.nodeset v(xdut.ta)=0.7 v(xdut.xcore.tb)=0.7 v(xdut.xcore.rb)=0.66 v(xdut.ng)=1.45
+ v(xdut.pg)={vdd - 1.1} v(xdut.pc)={vdd - 1.5}
* the switch gates of the temperature setting too: without them the operating point failed every
* stepping method and fell back to a transient one, which left the bypass timer discharged and byp high
.param tc_bit1 = {floor(tc / 2)}
.param tc_bit0 = {tc - 2 * tc_bit1}
.nodeset v(xdut.h0)={vdd * tc_bit0} v(xdut.p0)={vdd * (1 - tc_bit0)}
+ v(xdut.h1)={vdd * tc_bit1} v(xdut.p1)={vdd * (1 - tc_bit1)}
