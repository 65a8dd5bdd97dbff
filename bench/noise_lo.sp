kemix noise bench LO offset
.include {{header}}
.include {{netlist}}
vsupply vdd 0 {{vdd}}
vclk clksrc 0 pulse(0 {{vdd}} 0 50p 50p {{half_period}} {{period}})
rclk clksrc clk 50
vquiet quiet 0 0

* hold high for the first 3 ns clears the divider, so the LO starts in a known state
vhold holdsrc 0 pwl(0 {{vdd}} 3n {{vdd}} 3.05n 0)
rhold holdsrc hold 50
xcore clk hold quiet quiet quiet quiet quiet quiet quiet quiet rf gmo
+ bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vcm vdd 0 core

* switch terminations at the bias block's vcm
xbias ibias0 ibias1 ibias2 ibias3 ibias_gm vcm vdd 0 bias
xdiode0 ibias0 ibias0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode1 ibias1 ibias1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode2 ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3 ibias3 ibias3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgmdiode ibias_gm ibias_gm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rrf rf vcm 50
rgmo gmo vcm 250
rbp0 bbp0 vcm 250
rbp1 bbp1 vcm 250
rbp2 bbp2 vcm 250
rbp3 bbp3 vcm 250
rbs0 bbs0 vcm 250
rbs1 bbs1 vcm 250
rbs2 bbs2 vcm 250
rbs3 bbs3 vcm 250

* no .noise runs here, so KLU is safe
.options klu

.control
set num_threads=1
save v(xcore.lop0) v(xcore.los0)
* The third rising edges after hold come at 10.5 to 12.5 ns over the corners, so the run
* stops most of an LO period after the latest.
tran 2p 14.5n 0 5p
meas tran primary when v(xcore.lop0)={{threshold}} rise=3 td=3.05n
meas tran secondary when v(xcore.los0)={{threshold}} rise=3 td=3.05n
print secondary - primary
echo "lo_offset_s = $&secondary $&primary"
rusage all
.endc
.end
