bias_startup: bias and TIA start-up for a supply ramp of {ramp} seconds
.include circuit/bias.spice
.include circuit/tia.spice
.include circuit/gm_cell.spice

Vdd vdd 0 dc 0 pwl(0 0 {ramp} {vdd})

XDUT ibias_tia0 ibias_tia1 ibias_tia2 ibias_tia3 ibias_gm vcm vdd 0 bias

* receiving diodes, each behind a current probe
Vm0 ibias_tia0 d0 0
Vm1 ibias_tia1 d1 0
Vm2 ibias_tia2 d2 0
Vm3 ibias_tia3 d3 0
Vm4 ibias_gm d4 0

* the Gm cell on an RF node held by rbias, gmo on the secondary switches' capacitance
XGM rf gmo gmo vcm d4 vdd 0 gm_cell
XRB rf vcm 0 sky130_fd_pr__res_high_po w=0.35 l=214
CGMO gmo 0 1p

* the four TIAs ramp with the bias. Each input sees the mixer's source resistance to a
* node that, like the RF node, is tied to vcm only through 200 kohm, so the TIAs set
* their own input level and draw no current from vcm.
XT0 a0 b0 op0 on0 0 vcm d0 vdd 0 tia
XT1 a1 b1 op1 on1 0 vcm d1 vdd 0 tia
XT2 a2 b2 op2 on2 0 vcm d2 vdd 0 tia rf_length=5.74 cf_side=31 cin_side=100
XT3 a3 b3 op3 on3 0 vcm d3 vdd 0 tia rf_length=5.74 cf_side=31 cin_side=100
RA0 a0 m0 250
RB0 b0 m0 250
RM0 m0 vcm 200k
RA1 a1 m1 250
RB1 b1 m1 250
RM1 m1 vcm 200k
RA2 a2 m2 1k
RB2 b2 m2 1k
RM2 m2 vcm 200k
RA3 a3 m3 1k
RB3 b3 m3 1k
RM3 m3 vcm 200k
CP0 op0 0 1p
CN0 on0 0 1p
CP1 op1 0 1p
CN1 on1 0 1p
CP2 op2 0 1p
CN2 on2 0 1p
CP3 op3 0 1p
CN3 on3 0 1p

* the ramp time, readable from the control block
Vramp ramp_value 0 {ramp}

.control
set num_threads=1
save vcm vdd ramp_value v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vdd)
op
let ramp = v(ramp_value)
let tstop = ramp + 30u
let tstep = tstop/20000
set tstop = "$&tstop"
set tstep = "$&tstep"
destroy all
tran $tstep $tstop

* settled when every current is within 5% and vcm within 10 mV of its final value
let n = length(time)
let ramp = v(ramp_value)[0]
let last = n - 1
let i0 = i(vm0)
let i1 = i(vm1)
let i2 = i(vm2)
let i3 = i(vm3)
let i4 = i(vm4)
let v0 = v(vcm)
let f0 = i0[last]
let f1 = i1[last]
let f2 = i2[last]
let f3 = i3[last]
let f4 = i4[last]
let fv = v0[last]
let outside = (abs(i0 - f0) gt 0.05*abs(f0)) + (abs(i1 - f1) gt 0.05*abs(f1))
let outside = outside + (abs(i2 - f2) gt 0.05*abs(f2)) + (abs(i3 - f3) gt 0.05*abs(f3))
let outside = outside + (abs(i4 - f4) gt 0.05*abs(f4)) + (abs(v0 - fv) gt 0.01)

* and every TIA output within 20 mV of its own final level
let outside = outside + (abs(v(op0) - v(op0)[last]) gt 0.02) + (abs(v(on0) - v(on0)[last]) gt 0.02)
let outside = outside + (abs(v(op1) - v(op1)[last]) gt 0.02) + (abs(v(on1) - v(on1)[last]) gt 0.02)
let outside = outside + (abs(v(op2) - v(op2)[last]) gt 0.02) + (abs(v(on2) - v(on2)[last]) gt 0.02)
let outside = outside + (abs(v(op3) - v(op3)[last]) gt 0.02) + (abs(v(on3) - v(on3)[last]) gt 0.02)
let settled_at = vecmax(time*(outside gt 0))
let start = 1e6*(settled_at - ramp)
if start < 0
  let start = 0
end

* a reference that never started or is still moving fails
let weakest = vecmin(vecmin(f0, f1), vecmin(f2, f3))
if f4 < weakest
  let weakest = f4
end
if weakest < 5u
  let start = 1000
end
if settled_at > time[last] - 10u
  let start = 1000
end

* a TIA whose outputs end more than 100 mV from vcm is latched (a latched output sits
* near a rail); the common-mode offset itself is printed as tia_offset_mv
let tia_final = vector(8)
let tia_final[0] = v(op0)[last]
let tia_final[1] = v(on0)[last]
let tia_final[2] = v(op1)[last]
let tia_final[3] = v(on1)[last]
let tia_final[4] = v(op2)[last]
let tia_final[5] = v(on2)[last]
let tia_final[6] = v(op3)[last]
let tia_final[7] = v(on3)[last]
let tia_offset_mv = 1e3*vecmax(abs(tia_final - fv))
if tia_offset_mv > 100
  let start = 1000
end
echo "tia_offset_mv = $&tia_offset_mv"
let ibias = 1e6*f4
echo "start_us = $&start"
echo "ibias_ua = $&ibias"
echo "vcm_v = $&fv"
rusage all
.endc
.end
