kemix lo_offset: secondary LO offset, LO overlap and LO generator power
.include circuit/core.spice

.param flo=400e6
.csparam flo={flo}
.csparam hv={vdd/2}
.csparam vsupply={vdd}
.csparam tstop={0.1n+5.6/flo}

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
save v(clk) v(xdut.lop0) v(xdut.lop1) v(xdut.lop2) v(xdut.lop3) v(xdut.los0) v(xdut.los1) v(xdut.los2) v(xdut.los3) i(vdd)
tran 2p $&tstop 0 2p

* phases of one LO period after three settling periods, each secondary after its primary
meas tran tref when v(clk)=$&hv rise=7
meas tran tp0 when v(xdut.lop0)=$&hv rise=1 td=$&tref
meas tran tp1 when v(xdut.lop1)=$&hv rise=1 td=$&tp0
meas tran tp2 when v(xdut.lop2)=$&hv rise=1 td=$&tp0
meas tran tp3 when v(xdut.lop3)=$&hv rise=1 td=$&tp0
meas tran ts0 when v(xdut.los0)=$&hv rise=1 td=$&tp0
meas tran ts1 when v(xdut.los1)=$&hv rise=1 td=$&tp1
meas tran ts2 when v(xdut.los2)=$&hv rise=1 td=$&tp2
meas tran ts3 when v(xdut.los3)=$&hv rise=1 td=$&tp3

* offsets
let offset_deg = (ts0 - tp0) * flo * 360
print offset_deg
let offset_deg = (ts1 - tp1) * flo * 360
print offset_deg
let offset_deg = (ts2 - tp2) * flo * 360
print offset_deg
let offset_deg = (ts3 - tp3) * flo * 360
print offset_deg

* overlap of adjacent primary phases
meas tran tf0 when v(xdut.lop0)=$&hv fall=1 td=$&tp0
meas tran tf1 when v(xdut.lop1)=$&hv fall=1 td=$&tp1
meas tran tf2 when v(xdut.lop2)=$&hv fall=1 td=$&tp2
meas tran tf3 when v(xdut.lop3)=$&hv fall=1 td=$&tp3
meas tran tp0next when v(xdut.lop0)=$&hv rise=1 td=$&tp3
let overlap = vector(4)
let overlap[0] = tf0 - tp1
let overlap[1] = tf1 - tp2
let overlap[2] = tf2 - tp3
let overlap[3] = tf3 - tp0next
let overlap_ps = vecmax(overlap) * 1e12
print overlap_ps

* supply power over two whole LO periods
let tend = tref + 2 / flo
meas tran iavg avg i(vdd) from=$&tref to=$&tend
let lo_power_mw = -iavg * vsupply * 1e3
print lo_power_mw
.endc
.end
