gm_loop: Gm cell servo loop gain, transconductance and operating point
.include circuit/gm_cell.spice

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iib vdd ibias 20u
Vcm vcm 0 0.5

* RF port through the board's DC block, with the top level's rbias
Vsrc src 0 dc 0 ac 0
Rsrc src blk 50
Cblk blk rf 100n
XRB rf vcm 0 sky130_fd_pr__res_high_po w=0.69 l=42
Vprobe rf in 0

XDUT in out sense vcm ibias vdd 0 gm_cell

* gmo loads: switch capacitance, and one secondary TIA input at a time through the
* commutating switches (its common-mode resistance, about RF_s)
Cload out 0 1p
Rload out vcm 1600
Rshort out short_node 1e12
Cshort short_node vcm 1

* loop break at sense
Lbreak out sense 1e9
Cbreak sense inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
save out sense in vdd i(vprobe) i(vdd)

* loop gain in the three gmo load conditions: normal, hold, one switch forced
foreach rl 1600 1e12 60
  alter rload $rl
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
alter rload 1600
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
tran 1u 1.5m
meas tran out_avg avg v(out) from=1.4m to=1.5m
meas tran idd_avg avg i(vdd) from=1.4m to=1.5m
meas tran vdd_avg avg v(vdd) from=1.4m to=1.5m
let offset = 1e3*(out_avg - 0.5)
let power = -1e3*idd_avg*vdd_avg
echo "gmo_offset_mv = $&offset"
echo "gm_power_mw = $&power"
.endc
.end
