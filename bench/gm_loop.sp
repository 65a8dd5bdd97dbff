gm_loop: Gm cell servo loop gain, transconductance and operating point
.include circuit/bias.spice
.include circuit/tia.spice
.include circuit/gm_cell.spice

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vrest vdd_rest 0 dc {vdd} pwl(0 0 10u {vdd})
Vhold hold 0 dc 0
Vgate gate 0 dc {vdd}
Vlevel level 0 {vdd}

* bias block on its own supply, its other outputs into the diodes that take them
XBIAS ibias_tia spare1 spare2 spare3 ibias vcm vdd_rest 0 bias
XD1 spare1 spare1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 spare2 spare2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 spare3 spare3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RF port through the board's DC block, with the top level's rbias
Vsrc src 0 dc 0 ac 0
Rsrc src blk 50
Cblk blk rf 100n
XRB rf vcm 0 sky130_fd_pr__res_high_po w=0.35 l=214
Vprobe rf in 0

XDUT in out sense vcm ibias vdd 0 gm_cell

* gmo loads: switch capacitance, and one secondary TIA input at a time through a
* secondary switch (on in normal operation and when forced, off in hold)
Cload out 0 1p
XSW out gate bbs 0 sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137
XTIA bbs bbs_other tia_p tia_n hold vcm ibias_tia vdd_rest 0 tia rf_length=5.74 cf_side=31 cin_side=100
CTP tia_p 0 1p
CTN tia_n 0 1p
Rshort out short_node 1e12
Cshort short_node 0 1

* loop break at sense
Lbreak out sense 1e9
Cbreak sense inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
save out sense in vdd vcm level i(vprobe) i(vdd)

* loop gain in the three gmo load conditions: normal, hold with every switch
* open, one switch forced
op
let supply = v(level)
set supply_level = "$&supply"
destroy
foreach case 1 2 3
  if $case = 1
    alter @vgate[dc] = $supply_level
    alter @vhold[dc] = 0
  end
  if $case = 2
    alter @vgate[dc] = 0
    alter @vhold[dc] = $supply_level
  end
  if $case = 3
    alter @vgate[dc] = $supply_level
    alter @vhold[dc] = $supply_level
  end
  ac dec 50 1 1e8
  let loop = -v(out)/v(sense)
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  let f = frequency
  let n = length(gain)
  let k = 0
  let ugf = 0
  let pm = 0
  let found = 0
  while k < n - 1
    if found = 0
      if gain[k] >= 1
        if gain[k+1] < 1
          let x = log10(gain[k])/(log10(gain[k]) - log10(gain[k+1]))
          let ugf = 10^(log10(f[k]) + x*(log10(f[k+1]) - log10(f[k])))
          let pm = 180 + phase[k] + x*(phase[k+1] - phase[k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end

  * positive feedback at low frequency has no margin
  if real(loop[0]) < 0
    let pm = 0
  end
  echo "pm_deg = $&pm"
  echo "ugf_hz = $&ugf"
  destroy
end

* transconductance at 410 MHz into a small resistor, and input capacitance
alter @vgate[dc] = $supply_level
alter @vhold[dc] = 0
alter rshort 1
alter @vinj[acmag] = 0
alter @vsrc[acmag] = 1
ac lin 1 410e6 410e6
let gm = 1e3*mag(v(out))/mag(v(in))
let cin = 1e12*imag(i(vprobe)/v(in))/(2*pi*410e6)
echo "gm_ms = $&gm"
echo "cin_pf = $&cin"
destroy

* settled operating point from a supply ramp, normal load
alter rshort 1e12
alter lbreak 1e-9
alter cbreak 1e-18
alter @vdd[dc] = 0
alter @vrest[dc] = 0
tran 1u 1.5m
meas tran out_avg avg v(out) from=1.4m to=1.5m
meas tran idd_avg avg i(vdd) from=1.4m to=1.5m
meas tran vdd_avg avg v(vdd) from=1.4m to=1.5m
meas tran vcm_avg avg v(vcm) from=1.4m to=1.5m
let offset = 1e3*(out_avg - vcm_avg)
let power = -1e3*idd_avg*vdd_avg
echo "gmo_offset_mv = $&offset"
echo "gm_power_mw = $&power"
rusage all
.endc
.end
