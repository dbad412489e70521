* switch gates of the temperature setting at their settled levels
* without them the operating point failed every stepping method and fell back to a transient one, which
* left the bypass timer discharged in the compliance deck and the core in its zero state in the start-up deck
.param tc_bit1 = {floor(tc / 2)}
.param tc_bit0 = {tc - 2 * tc_bit1}
.nodeset v(xdut.h0)={vdd * tc_bit0} v(xdut.p0)={vdd * (1 - tc_bit0)}
+ v(xdut.h1)={vdd * tc_bit1} v(xdut.p1)={vdd * (1 - tc_bit1)}
