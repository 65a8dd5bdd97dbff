kemix lo_start: does the LO start from every hold release, wherever it falls in the clock period
.include circuit/core.spice
.include circuit/bias.spice
.include circuit/gm_cell.spice

.param flo=400e6

* Three releases of hold, each 7 1/3 clock periods after the last, so that they fall 0.57,
* 0.90 and 0.23 clock periods after a rising crossing of the clock input. Hold stays low
* for 5 1/3 clock periods, long enough for the latest start at ss to show three primary
* and two secondary phases, and high for 2, the shortest hold that the datasheet allows.
.param tc={0.5/flo}
.param low={16*tc/3}
.param step={22*tc/3}
.param r0={0.125n+0.57*tc}
.param r1={r0+step}
.param r2={r0+2*step}
.csparam tstop={r2+low}

* supply and 2x clock behind 50 ohm, hold's edges 100 ps
Vdd vdd 0 {vdd}
Vclk clkin 0 pulse(0 {vdd} 0.1n 50p 50p {0.25/flo-50p} {0.5/flo})
Rclk clkin clk 50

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

* hold released three times, force low
Vhold holdin 0 pwl(0 {vdd} {r0-50p} {vdd} {r0+50p} 0 {r0+low-50p} 0 {r0+low+50p} {vdd}
+ {r1-50p} {vdd} {r1+50p} 0 {r1+low-50p} 0 {r1+low+50p} {vdd}
+ {r2-50p} {vdd} {r2+50p} 0)
Rhold holdin hold 50
Xdut clk hold 0 0 0 0 0 0 0 0 rf gmo bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vcm vdd 0 core

.control
set num_threads=1
save v(hold) v(xdut.lop0) v(xdut.lop1) v(xdut.lop2) v(xdut.lop3) v(xdut.los0) v(xdut.los1) v(xdut.los2) v(xdut.los3)
tran 20p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
wrdata lo_start.dat v(hold) v(xdut.lop0) v(xdut.lop1) v(xdut.lop2) v(xdut.lop3) v(xdut.los0) v(xdut.los1) v(xdut.los2) v(xdut.los3)
rusage all
.endc
.end
