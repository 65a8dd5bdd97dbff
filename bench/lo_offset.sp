kemix lo_offset: secondary LO offset, pulse widths and gaps, and LO generator power
.include circuit/core.spice
.include circuit/bias.spice
.include circuit/gm_cell.spice

.param flo=400e6
.csparam flo={flo}
.csparam hv={vdd/2}
.csparam vsupply={vdd}
* the record ends 0.2 ns after the power window, which closes two LO periods after tref
.csparam tstop={0.3n+3/flo}

* supply and 2x clock behind 50 ohm
Vdd vdd 0 {vdd}
Vclk clkin 0 pulse(0 {vdd} 0.1n 50p 50p {0.25/flo-50p} {0.5/flo})
Rclk clkin clk 50

* LO generator current probe
Vlo vdd vddlo 0

* bias cell, with a diode for each TIA current it sends out
Xbias ibias_tia0 ibias_tia1 ibias_tia2 ibias_tia3 ibias_gm vcm vdd 0 bias
XDT0 ibias_tia0 ibias_tia0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDT1 ibias_tia1 ibias_tia1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDT2 ibias_tia2 ibias_tia2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDT3 ibias_tia3 ibias_tia3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* antenna behind the board's DC block, and the top level's rbias
Rant rf_port 0 50
Cblock rf_port rf 100n
XRB rf vcm 0 sky130_fd_pr__res_high_po w=0.35 l=214

* Gm cell drives gmo, as at the top level
Xgm rf gmo gmo vcm ibias_gm vdd 0 gm_cell

* TIA inputs: shunt MIM to vss (10.4 pF primary, 20 pF secondary) and half of the 245 ohm
* Zbb from each input to its pair's midpoint. Plain R and kit C stand in for the TIA.
* The midpoints reach vcm only through 200 kohm, because a TIA sets its own input level,
* and 120 ohm straight to vcm let the Gm servo's offset pull vcm down to 0.33 V.
Rbp0 bbp0 mpi 120
Rbp2 bbp2 mpi 120
Rbp1 bbp1 mpq 120
Rbp3 bbp3 mpq 120
Rbs0 bbs0 msi 120
Rbs2 bbs2 msi 120
Rbs1 bbs1 msq 120
Rbs3 bbs3 msq 120
Rmpi mpi vcm 200k
Rmpq mpq vcm 200k
Rmsi msi vcm 200k
Rmsq msq vcm 200k
XCbp0 bbp0 0 sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCbp1 bbp1 0 sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCbp2 bbp2 0 sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCbp3 bbp3 0 sky130_fd_pr__cap_mim_m3_1 w=72 l=72
XCbs0 bbs0 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCbs1 bbs1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCbs2 bbs2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCbs3 bbs3 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* hold and force low
Xdut clk 0 0 0 0 0 0 0 0 0 rf gmo bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vcm vddlo 0 core

* divider start, so that lop0 follows the first clock edge, and the hold synchronizer's
* latches as hold low leaves them, so that the clock gate is open from the first edge
.ic v(xdut.xlo.s)=0 v(xdut.xlo.sb)={vdd} v(xdut.xlo.m)={vdd} v(xdut.xlo.mb)=0
+ v(xdut.xlo.h1)={vdd} v(xdut.xlo.h2)=0 v(xdut.xlo.h3)={vdd} v(xdut.xlo.h4)=0

.control
set num_threads=1
save v(clk) v(xdut.lop0) v(xdut.lop1) v(xdut.lop2) v(xdut.lop3) v(xdut.los0) v(xdut.los1) v(xdut.los2) v(xdut.los3) i(vlo) v(vcm)
tran 5p $&tstop 0 5p

* one LO period after one settling period, each secondary after its own primary
meas tran tref when v(clk)=$&hv rise=3
meas tran rp0 when v(xdut.lop0)=$&hv rise=1 td=$&tref
meas tran rp1 when v(xdut.lop1)=$&hv rise=1 td=$&rp0
meas tran rp2 when v(xdut.lop2)=$&hv rise=1 td=$&rp0
meas tran rp3 when v(xdut.lop3)=$&hv rise=1 td=$&rp0
meas tran rs0 when v(xdut.los0)=$&hv rise=1 td=$&rp0
meas tran rs1 when v(xdut.los1)=$&hv rise=1 td=$&rp1
meas tran rs2 when v(xdut.los2)=$&hv rise=1 td=$&rp2
meas tran rs3 when v(xdut.los3)=$&hv rise=1 td=$&rp3
meas tran fp0 when v(xdut.lop0)=$&hv fall=1 td=$&rp0
meas tran fp1 when v(xdut.lop1)=$&hv fall=1 td=$&rp1
meas tran fp2 when v(xdut.lop2)=$&hv fall=1 td=$&rp2
meas tran fp3 when v(xdut.lop3)=$&hv fall=1 td=$&rp3
meas tran fs0 when v(xdut.los0)=$&hv fall=1 td=$&rs0
meas tran fs1 when v(xdut.los1)=$&hv fall=1 td=$&rs1
meas tran fs2 when v(xdut.los2)=$&hv fall=1 td=$&rs2
meas tran fs3 when v(xdut.los3)=$&hv fall=1 td=$&rs3
meas tran rp0next when v(xdut.lop0)=$&hv rise=1 td=$&rp3
meas tran rs0next when v(xdut.los0)=$&hv rise=1 td=$&rs3

* offset of each secondary pulse's centre from its primary's
let deg = flo * 360
let offset_deg = ((rs0 + fs0) - (rp0 + fp0)) / 2 * deg
print offset_deg
let offset_deg = ((rs1 + fs1) - (rp1 + fp1)) / 2 * deg
print offset_deg
let offset_deg = ((rs2 + fs2) - (rp2 + fp2)) / 2 * deg
print offset_deg
let offset_deg = ((rs3 + fs3) - (rp3 + fp3)) / 2 * deg
print offset_deg

* narrowest pulse of each set
let widths = vector(4)
let widths[0] = fp0 - rp0
let widths[1] = fp1 - rp1
let widths[2] = fp2 - rp2
let widths[3] = fp3 - rp3
let width_primary_deg = vecmin(widths) * deg
let widths[0] = fs0 - rs0
let widths[1] = fs1 - rs1
let widths[2] = fs2 - rs2
let widths[3] = fs3 - rs3
let width_secondary_deg = vecmin(widths) * deg
print width_primary_deg width_secondary_deg

* least gap from a fall to the next phase's rise in each set, negative when they overlap
let gaps = vector(4)
let gaps[0] = rp1 - fp0
let gaps[1] = rp2 - fp1
let gaps[2] = rp3 - fp2
let gaps[3] = rp0next - fp3
let gap_primary_ps = vecmin(gaps) * 1e12
let gaps[0] = rs1 - fs0
let gaps[1] = rs2 - fs1
let gaps[2] = rs3 - fs2
let gaps[3] = rs0next - fs3
let gap_secondary_ps = vecmin(gaps) * 1e12
print gap_primary_ps gap_secondary_ps

* LO generator supply power over two whole LO periods, and the bias cell's vcm
let tend = tref + 2 / flo
meas tran iavg avg i(vlo) from=$&tref to=$&tend
meas tran vcm_v avg v(vcm) from=$&tref to=$&tend
let lo_power_mw = iavg * vsupply * 1e3
print lo_power_mw
rusage all
.endc
.end
