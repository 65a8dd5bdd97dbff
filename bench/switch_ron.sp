kemix switch_ron: on-resistance of one mixer switch at the corner's vcm
.include circuit/switch_quad.spice
.include circuit/bias.spice

Vdd vdd 0 dc {vdd}

* bias block, its current outputs into the diodes that take them
XBIAS ib0 ib1 ib2 ib3 ibgm vcm vdd 0 bias
XD0 ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDG ibgm ibgm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* switch 0 on with its gate at vdd, the others off, body and output at vcm
XQ in vdd 0 0 0 out off off off vcm vdd 0 switch_quad
Vout out vcm dc 0
Roff off vcm 1meg

* 100 uA round the switch alone, so vcm carries none of it
Itest out in dc 100u

.control
set num_threads=1
op
let ron_ohm = (v(in) - v(out)) / 100e-6
let vcm_v = v(vcm)
print ron_ohm vcm_v
rusage all
.endc
.end
