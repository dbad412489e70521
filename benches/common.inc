* vcsel bench model: junction drops 1.5 to 1.8 V at 2.55 mA over -40 to 85 C
.subckt vcsel anode cathode
d1 anode junction vcsel_junction
r1 junction cathode 50
c1 cathode anode 1p
* cjo gives the junction the depletion charge of a small-aperture vcsel, which a bare exponential
* lacks. tt stays zero because above threshold the carrier density is clamped, so a diffusion term
* would add tens of pF at full scale that the laser does not have.
.model vcsel_junction d is=5e-17 n=2 eg=2.3 xti=3 cjo=0.3p vj=1.2 m=0.5
.ends

* 1 kOhm output impedance of each logic driver
.subckt driver_resistors a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 ab3 ab2 ab1 ab0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0
r15 a15 t15 1k
r14 a14 t14 1k
r13 a13 t13 1k
r12 a12 t12 1k
r11 a11 t11 1k
r10 a10 t10 1k
r9 a9 t9 1k
r8 a8 t8 1k
r7 a7 t7 1k
r6 a6 t6 1k
r5 a5 t5 1k
r4 a4 t4 1k
r3 a3 t3 1k
r2 a2 t2 1k
r1 a1 t1 1k
rb3 ab3 b3 1k
rb2 ab2 b2 1k
rb1 ab1 b1 1k
rb0 ab0 b0 1k
.ends

* every line held at one level
.subckt static_lines level t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0
xdrivers level level level level level level level level level level level level level level level level level level level
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 driver_resistors
.ends

* temperature setting pins from tc (0 to 3) as vddl logic through the same 1 kOhm
* the bits are worked out as .param lines, because floor() written inside the b-source braces gave wrong levels
.subckt tc_lines vddl tc0 tc1 setting=0
.param bit1 = {floor(setting / 2)}
.param bit0 = {setting - 2 * bit1}
bd0 d0 0 v = v(vddl) * {bit0}
bd1 d1 0 v = v(vddl) * {bit1}
r0 d0 tc0 1k
r1 d1 tc1 1k
.ends

* switch gates of the core straight from tc, for decks that run the core without its level shifters
.subckt tc_gates vdd h0 p0 h1 p1 setting=0
.param bit1 = {floor(setting / 2)}
.param bit0 = {setting - 2 * bit1}
bh0 h0 0 v = v(vdd) * {bit0}
bp0 p0 0 v = v(vdd) * {1 - bit0}
bh1 h1 0 v = v(vdd) * {bit1}
bp1 p1 0 v = v(vdd) * {1 - bit1}
.ends

* an array unit and the four-unit replica in the kit's devices, for decks that run the bias block
* without the drawn array
.subckt kit_unit drain vgn vcn
xmsink source vgn 0 0 sg13_hv_nmos w=4u l=2u ng=1
xmcasc drain vcn source 0 sg13_hv_nmos w=8u l=1.5u ng=1
.ends

.subckt kit_replica iref vcn
xu1 iref iref vcn kit_unit
xu2 iref iref vcn kit_unit
xu3 iref iref vcn kit_unit
xu4 iref iref vcn kit_unit
.ends
