* core: LO generator and both switch quads
.include lo_gen.spice
.include switch_quad.spice

.subckt core clk hold force0 force1 force2 force3 force4 force5 force6 force7 rf gmo
+ bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 body vdd vss

XLO clk hold force0 force1 force2 force3 force4 force5 force6 force7
+ lop0 lop1 lop2 lop3 los0 los1 los2 los3 vdd vss lo_gen
XQP rf lop0 lop1 lop2 lop3 bbp0 bbp1 bbp2 bbp3 body vdd vss switch_quad
XQS gmo los0 los1 los2 los3 bbs0 bbs1 bbs2 bbs3 body vdd vss switch_quad

.ends core
