kemix model: nominal LO phases on the core with the LO bench's loads
.include {{header}}
.include {{netlist}}
* Plain Newton from nothing fails here, so gmin stepping starts at once. No .noise
* runs, so KLU is safe.
.options noopiter klu

* core with the bias cell, the Gm cell, the antenna and TIA inputs as on the LO bench,
* inside a fixture so that its gates carry the same names as in the receiver
.subckt lo_fixture clk hold vdd vss
xbias ibias_tia0 ibias_tia1 ibias_tia2 ibias_tia3 ibias_gm vcm vdd vss bias
xdt0 ibias_tia0 ibias_tia0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdt1 ibias_tia1 ibias_tia1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdt2 ibias_tia2 ibias_tia2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdt3 ibias_tia3 ibias_tia3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rant rf_port vss 50
cblock rf_port rf 100n
xrb rf vcm vss sky130_fd_pr__res_high_po w=0.35 l=214
xgm rf gmo gmo vcm ibias_gm vdd vss gm_cell
rbp0 bbp0 mpi 120
rbp2 bbp2 mpi 120
rbp1 bbp1 mpq 120
rbp3 bbp3 mpq 120
rbs0 bbs0 msi 120
rbs2 bbs2 msi 120
rbs1 bbs1 msq 120
rbs3 bbs3 msq 120
rmpi mpi vcm 200k
rmpq mpq vcm 200k
rmsi msi vcm 200k
rmsq msq vcm 200k
xcbp0 bbp0 vss sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xcbp1 bbp1 vss sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xcbp2 bbp2 vss sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xcbp3 bbp3 vss sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xcbs0 bbs0 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbs1 bbs1 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbs2 bbs2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbs3 bbs3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcore clk hold vss vss vss vss vss vss vss vss rf gmo bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 vcm vdd vss core
.ends lo_fixture

vsupply vdd 0 {{vdd}}
vclk clksrc 0 pulse(0 {{vdd}} 0 50p 50p {{half_period}} {{period}})
rclk clksrc clk 50
vhold holdsrc 0 pwl(0 {{vdd}} 3n {{vdd}} 3.05n 0)
rhold holdsrc hold 50
xdut clk hold vdd 0 lo_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{{analyses}}
rusage all
.endc
.end
