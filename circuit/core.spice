* core: LO generator and both switch quads
.include lo_gen.spice
.include switch_quad.spice

.subckt core clk hold force0 force1 force2 force3 force4 force5 force6 force7 rf gmo
+ bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vdd vss

XLO clk hold force0 force1 force2 force3 force4 force5 force6 force7
+ lop0 lop1 lop2 lop3 los0 los1 los2 los3 vdd vss lo_gen
XQP rf lop0 lop1 lop2 lop3 bbp0 bbp1 bbp2 bbp3 vdd vss switch_quad
XQS gmo los0 los1 los2 los3 bbs0 bbs1 bbs2 bbs3 vdd vss switch_quad

* LO lines
CWP0 lop0 vss 15f $ wire estimate
CWP1 lop1 vss 15f $ wire estimate
CWP2 lop2 vss 15f $ wire estimate
CWP3 lop3 vss 15f $ wire estimate
CWS0 los0 vss 15f $ wire estimate
CWS1 los1 vss 15f $ wire estimate
CWS2 los2 vss 15f $ wire estimate
CWS3 los3 vss 15f $ wire estimate

* signal nodes
CWRF rf vss 50f $ wire estimate
CWGM gmo vss 30f $ wire estimate
CWBP0 bbp0 vss 20f $ wire estimate
CWBP1 bbp1 vss 20f $ wire estimate
CWBP2 bbp2 vss 20f $ wire estimate
CWBP3 bbp3 vss 20f $ wire estimate
CWBS0 bbs0 vss 20f $ wire estimate
CWBS1 bbs1 vss 20f $ wire estimate
CWBS2 bbs2 vss 20f $ wire estimate
CWBS3 bbs3 vss 20f $ wire estimate
.ends core
