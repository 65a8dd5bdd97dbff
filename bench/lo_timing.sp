kemix lo_timing: position of each LO phase against the clock input
.include circuit/core.spice

.param flo=400e6
.csparam flo={flo}
.csparam hv={vdd/2}
.csparam tstop={0.1n+4.6/flo}

* supply and 2x clock behind 50 ohm
Vdd vdd 0 {vdd}
Vclk clkin 0 pulse(0 {vdd} 0.1n 50p 50p {0.25/flo-50p} {0.5/flo})
Rclk clkin clk 50

* switch terminals held near vcm
Vcm cm 0 0.5
Rrf rf cm 50
Rgm gmo cm 200
Rbp0 bbp0 cm 100
Rbp1 bbp1 cm 100
Rbp2 bbp2 cm 100
Rbp3 bbp3 cm 100
Rbs0 bbs0 cm 100
Rbs1 bbs1 cm 100
Rbs2 bbs2 cm 100
Rbs3 bbs3 cm 100

* hold and force low
Xdut clk 0 0 0 0 0 0 0 0 0 rf gmo bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vdd 0 core

* divider start, so that lop0 follows the first clock edge
.ic v(xdut.xlo.s)=0 v(xdut.xlo.sb)={vdd} v(xdut.xlo.m)={vdd} v(xdut.xlo.mb)=0

.control
set num_threads=1
save v(clk) v(xdut.lop0) v(xdut.lop1) v(xdut.lop2) v(xdut.lop3) v(xdut.los0) v(xdut.los1) v(xdut.los2) v(xdut.los3)
tran 2p $&tstop 0 2p

* rising crossings in the LO period after three settling periods
meas tran tref when v(clk)=$&hv rise=7
meas tran tp0 when v(xdut.lop0)=$&hv rise=1 td=$&tref
meas tran tp1 when v(xdut.lop1)=$&hv rise=1 td=$&tp0
meas tran tp2 when v(xdut.lop2)=$&hv rise=1 td=$&tp0
meas tran tp3 when v(xdut.lop3)=$&hv rise=1 td=$&tp0
meas tran ts0 when v(xdut.los0)=$&hv rise=1 td=$&tp0
meas tran ts1 when v(xdut.los1)=$&hv rise=1 td=$&tp1
meas tran ts2 when v(xdut.los2)=$&hv rise=1 td=$&tp2
meas tran ts3 when v(xdut.los3)=$&hv rise=1 td=$&tp3

* positions in degrees of the LO
let p0_deg = (tp0 - tref) * flo * 360
let p90_deg = (tp1 - tref) * flo * 360
let p180_deg = (tp2 - tref) * flo * 360
let p270_deg = (tp3 - tref) * flo * 360
let s0_deg = (ts0 - tref) * flo * 360
let s90_deg = (ts1 - tref) * flo * 360
let s180_deg = (ts2 - tref) * flo * 360
let s270_deg = (ts3 - tref) * flo * 360
print p0_deg p90_deg p180_deg p270_deg s0_deg s90_deg s180_deg s270_deg
.endc
.end
