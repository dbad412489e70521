* vcsel bench model: junction drops 1.5 to 1.8 V at 2.55 mA over -40 to 85 C
.subckt vcsel anode cathode
d1 anode junction vcsel_junction
r1 junction cathode 50
c1 cathode anode 1p
.model vcsel_junction d is=5e-17 n=2 eg=2.3 xti=3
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

* lines of a code given as a voltage
.subckt swept_lines high code t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0
bnibble nibble 0 v = floor(floor(v(code) + 0.5) / 16)
blow low 0 v = floor(v(code) + 0.5) - 16 * v(nibble)
bb0 db0 0 v = v(high) * (floor(v(low)) - 2 * floor(v(low) / 2))
bb1 db1 0 v = v(high) * (floor(v(low) / 2) - 2 * floor(v(low) / 4))
bb2 db2 0 v = v(high) * (floor(v(low) / 4) - 2 * floor(v(low) / 8))
bb3 db3 0 v = v(high) * floor(v(low) / 8)
bt1 dt1 0 v = v(high) * (v(nibble) > 0.5 ? 1 : 0)
bt2 dt2 0 v = v(high) * (v(nibble) > 1.5 ? 1 : 0)
bt3 dt3 0 v = v(high) * (v(nibble) > 2.5 ? 1 : 0)
bt4 dt4 0 v = v(high) * (v(nibble) > 3.5 ? 1 : 0)
bt5 dt5 0 v = v(high) * (v(nibble) > 4.5 ? 1 : 0)
bt6 dt6 0 v = v(high) * (v(nibble) > 5.5 ? 1 : 0)
bt7 dt7 0 v = v(high) * (v(nibble) > 6.5 ? 1 : 0)
bt8 dt8 0 v = v(high) * (v(nibble) > 7.5 ? 1 : 0)
bt9 dt9 0 v = v(high) * (v(nibble) > 8.5 ? 1 : 0)
bt10 dt10 0 v = v(high) * (v(nibble) > 9.5 ? 1 : 0)
bt11 dt11 0 v = v(high) * (v(nibble) > 10.5 ? 1 : 0)
bt12 dt12 0 v = v(high) * (v(nibble) > 11.5 ? 1 : 0)
bt13 dt13 0 v = v(high) * (v(nibble) > 12.5 ? 1 : 0)
bt14 dt14 0 v = v(high) * (v(nibble) > 13.5 ? 1 : 0)
bt15 dt15 0 v = v(high) * (v(nibble) > 14.5 ? 1 : 0)
xdrivers dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 driver_resistors
.ends

* lines of a code that counts up from 0, one code a period; code 1 is held longer, because the laser node
* slews from the rail at 10 uA when the first unit turns on
.subckt timed_lines high t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 period=60n first=600n edge=2n
bcount count 0 v = time < {period} ? 0 : (time < {period + first} ? 1 : 2 + floor((time - period - first) / {period}))
bstart start 0 v = v(count) < 0.5 ? 0 : (v(count) < 1.5 ? {period} : {period + first} + {period} * (v(count) - 2))
bramp ramp 0 v = min(1, (time - v(start)) / {edge})
bnow now 0 v = min(255, v(count))
bbefore before 0 v = max(0, v(now) - 1)
bb0 db0 0 v = v(high) * ((1 - v(ramp)) * (floor(v(before)) - 2 * floor(v(before) / 2)) + v(ramp) * (floor(v(now)) - 2 * floor(v(now) / 2)))
bb1 db1 0 v = v(high) * ((1 - v(ramp)) * (floor(v(before) / 2) - 2 * floor(v(before) / 4)) + v(ramp) * (floor(v(now) / 2) - 2 * floor(v(now) / 4)))
bb2 db2 0 v = v(high) * ((1 - v(ramp)) * (floor(v(before) / 4) - 2 * floor(v(before) / 8)) + v(ramp) * (floor(v(now) / 4) - 2 * floor(v(now) / 8)))
bb3 db3 0 v = v(high) * ((1 - v(ramp)) * (floor(v(before) / 8) - 2 * floor(v(before) / 16)) + v(ramp) * (floor(v(now) / 8) - 2 * floor(v(now) / 16)))
bt1 dt1 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 15.5 ? 1 : 0) + v(ramp) * (v(now) > 15.5 ? 1 : 0))
bt2 dt2 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 31.5 ? 1 : 0) + v(ramp) * (v(now) > 31.5 ? 1 : 0))
bt3 dt3 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 47.5 ? 1 : 0) + v(ramp) * (v(now) > 47.5 ? 1 : 0))
bt4 dt4 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 63.5 ? 1 : 0) + v(ramp) * (v(now) > 63.5 ? 1 : 0))
bt5 dt5 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 79.5 ? 1 : 0) + v(ramp) * (v(now) > 79.5 ? 1 : 0))
bt6 dt6 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 95.5 ? 1 : 0) + v(ramp) * (v(now) > 95.5 ? 1 : 0))
bt7 dt7 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 111.5 ? 1 : 0) + v(ramp) * (v(now) > 111.5 ? 1 : 0))
bt8 dt8 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 127.5 ? 1 : 0) + v(ramp) * (v(now) > 127.5 ? 1 : 0))
bt9 dt9 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 143.5 ? 1 : 0) + v(ramp) * (v(now) > 143.5 ? 1 : 0))
bt10 dt10 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 159.5 ? 1 : 0) + v(ramp) * (v(now) > 159.5 ? 1 : 0))
bt11 dt11 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 175.5 ? 1 : 0) + v(ramp) * (v(now) > 175.5 ? 1 : 0))
bt12 dt12 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 191.5 ? 1 : 0) + v(ramp) * (v(now) > 191.5 ? 1 : 0))
bt13 dt13 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 207.5 ? 1 : 0) + v(ramp) * (v(now) > 207.5 ? 1 : 0))
bt14 dt14 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 223.5 ? 1 : 0) + v(ramp) * (v(now) > 223.5 ? 1 : 0))
bt15 dt15 0 v = v(high) * ((1 - v(ramp)) * (v(before) > 239.5 ? 1 : 0) + v(ramp) * (v(now) > 239.5 ? 1 : 0))
xdrivers dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 db3 db2 db1 db0
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 b3 b2 b1 b0 driver_resistors
.ends
