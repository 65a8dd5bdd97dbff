gm_trim: reach of the Gm cell's servo trim, gmo in hold with the Gm NMOS threshold shifted
.include circuit/bias.spice
.include circuit/tia.spice
.include circuit/gm_cell.spice

* hold state: gmo's only DC path is the servo, the state where a trim out of range shows
Vdd vdd 0 dc {vdd}
Vhold hold 0 dc {vdd}
Vgate gate 0 dc 0

* bias block, its other outputs into the diodes that take them
XBIAS ibias_tia spare1 spare2 spare3 ibias vcm vdd 0 bias
XD1 spare1 spare1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 spare2 spare2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 spare3 spare3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RF node held by the top level's rbias; the servo senses gmo itself
XRB rf vcm 0 sky130_fd_pr__res_high_po w=0.35 l=214
XDUT rf out out vcm ibias vdd 0 gm_cell

* gmo's load in hold: an open secondary switch into a secondary TIA in hold
XSW out gate bbs 0 sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137
XTIA bbs bbs_other tia_p tia_n hold vcm ibias_tia vdd 0 tia rf_length=5.74 cf_side=31 cin_side=100
CTP tia_p 0 1p
CTN tia_n 0 1p

.control
set num_threads=1
* a 12 mV shift on the Gm NMOS moves its current by about the 3 sigma imbalance
foreach shift -0.024 -0.012 0 0.012 0.024
  alter @m.xdut.xmn.msky130_fd_pr__nfet_01v8[delvto] = $shift
  op
  let offset = 1e3*(v(out) - v(vcm))
  * trim current read across the nominal 20 kohm, so it moves with the resistor corner
  let trim = 1e6*v(xdut.strim)/20e3
  echo "gm_trim shift $shift V: gmo $&offset mV from vcm, trim $&trim uA"
  destroy
end
rusage all
.endc
.end
