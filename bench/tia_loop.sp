* TIA loop gain, common-mode loop and input impedance
.include circuit/bias.spice
.include circuit/tia.spice

* Every port of the TIA is held at AC by a 1 F capacitor from its own AC
* source, so the port currents give the cell's Y matrix at the operating
* point of the real loop. The 1 MH inductor keeps the DC path of the source
* resistance (open inputs use 1 Tohm) without loading the ports at AC. The
* source returns to vcm through 200 kohm, as the RF node does through rbias,
* so the TIA sets its own input level and draws no current from vcm.
.subckt port_probe vdd vdd_bias vss hold rsource=250 rf_length=19.2 cf_side=28 cin_side=84
+ drive_inp=0 drive_inn=0 drive_outp=0 drive_outn=0 drive_sense=0
xtia inp inn outp outn hold vcm ibias vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
xreference ibias vcm vdd_bias vss reference

rsp inp source_p {rsource}
rsn inn source_n {rsource}
lsp source_p return 1e6
lsn source_n return 1e6
rreturn return vcm 200k

vinp drive_inp vss dc 0 ac {drive_inp}
vinn drive_inn vss dc 0 ac {drive_inn}
voutp drive_outp vss dc 0 ac {drive_outp}
voutn drive_outn vss dc 0 ac {drive_outn}
vsense drive_sense vss dc 0 ac {drive_sense}
cinp drive_inp inp 1
cinn drive_inn inn 1
coutp drive_outp outp 1
coutn drive_outn outn 1
csense drive_sense xtia.sense 1
.ends port_probe

* hold high, a test current into inp and inn left open, as when one
* switch is forced in test mode
.subckt forced_input vdd vdd_bias vss hold rf_length=19.2 cf_side=28 cin_side=84
xtia inp inn outp outn hold vcm ibias vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
xreference ibias vcm vdd_bias vss reference
iforce vss inp dc 0 ac 1
cloadp outp vss 1p
cloadn outn vss 1p
.ends forced_input

* inputs through noiseless 240 ohm to a return node at the TIA's own input
* level, unit EMF on the inp side
.subckt noise_source vdd vdd_bias vss rf_length=19.2 cf_side=28 cin_side=84
xtia inp inn outp outn vss vcm ibias vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
xreference ibias vcm vdd_bias vss reference
rsp inp emf 240 noisy=0
rsn inn return 240 noisy=0
vemf emf return dc 0 ac 1
rreturn return vcm 200k noisy=0
cloadp outp vss 1p
cloadn outn vss 1p
.ends noise_source

* closed loop with a differential test current at the inputs
.subckt closed_loop inp inn vdd vdd_bias vss hold rsource=250 rf_length=19.2 cf_side=28 cin_side=84
xtia inp inn outp outn hold vcm ibias vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
xreference ibias vcm vdd_bias vss reference
rsp inp source_p {rsource}
rsn inn source_n {rsource}
lsp source_p return 1e6
lsn source_n return 1e6
rreturn return vcm 200k
itestp vss inp dc 0 ac 1
itestn vss inn dc 0 ac -1
cloadp outp vss 1p
cloadn outn vss 1p
.ends closed_loop

* Every TIA has a bias block of its own, because all the probes are driven at
* once and a shared vcm would carry one probe's drive into another. The other
* outputs go into the diodes that take them in the receiver.
.subckt reference ibias vcm vdd vss
xbias ibias spare1 spare2 spare3 ibias_gm vcm vdd vss bias
xdiode1 spare1 spare1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode2 spare2 spare2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3 spare3 spare3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgmdiode ibias_gm ibias_gm vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends reference

vdd vdd 0 {vdd}
vprimary vdd_primary 0 {vdd}
vholdhigh hold_high 0 {vdd}

* primary: normal source, then open inputs, then hold high with open inputs
xpdi vdd vdd 0 0 port_probe rsource=250 drive_inp=1 drive_inn=-1
xpdo vdd vdd 0 0 port_probe rsource=250 drive_outp=1 drive_outn=-1
xpci vdd vdd 0 0 port_probe rsource=250 drive_inp=1 drive_inn=1
xpco vdd vdd 0 0 port_probe rsource=250 drive_outp=1 drive_outn=1
xpcs vdd vdd 0 0 port_probe rsource=250 drive_sense=1
xpdio vdd vdd 0 0 port_probe rsource=1e12 drive_inp=1 drive_inn=-1
xpdoo vdd vdd 0 0 port_probe rsource=1e12 drive_outp=1 drive_outn=-1
xpdhi vdd vdd 0 hold_high port_probe rsource=1e12 drive_inp=1 drive_inn=-1
xpdho vdd vdd 0 hold_high port_probe rsource=1e12 drive_outp=1 drive_outn=-1
xphi vdd vdd 0 hold_high port_probe rsource=1e12 drive_inp=1 drive_inn=1
xpho vdd vdd 0 hold_high port_probe rsource=1e12 drive_outp=1 drive_outn=1
xphs vdd vdd 0 hold_high port_probe rsource=1e12 drive_sense=1

* secondary: the same with its own feedback and a 1 kohm source
xsdi vdd vdd 0 0 port_probe rsource=1000 rf_length=5.74 cf_side=31 cin_side=100 drive_inp=1 drive_inn=-1
xsdo vdd vdd 0 0 port_probe rsource=1000 rf_length=5.74 cf_side=31 cin_side=100 drive_outp=1 drive_outn=-1
xsci vdd vdd 0 0 port_probe rsource=1000 rf_length=5.74 cf_side=31 cin_side=100 drive_inp=1 drive_inn=1
xsco vdd vdd 0 0 port_probe rsource=1000 rf_length=5.74 cf_side=31 cin_side=100 drive_outp=1 drive_outn=1
xscs vdd vdd 0 0 port_probe rsource=1000 rf_length=5.74 cf_side=31 cin_side=100 drive_sense=1
xsdio vdd vdd 0 0 port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_inp=1 drive_inn=-1
xsdoo vdd vdd 0 0 port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_outp=1 drive_outn=-1
xsdhi vdd vdd 0 hold_high port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_inp=1 drive_inn=-1
xsdho vdd vdd 0 hold_high port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_outp=1 drive_outn=-1
xshi vdd vdd 0 hold_high port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_inp=1 drive_inn=1
xsho vdd vdd 0 hold_high port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_outp=1 drive_outn=1
xshs vdd vdd 0 hold_high port_probe rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100 drive_sense=1

* input impedance and supply power
xpz zp_p zp_n vdd_primary vdd 0 0 closed_loop rsource=250
xsz zs_p zs_n vdd vdd 0 0 closed_loop rsource=1000 rf_length=5.74 cf_side=31 cin_side=100

* transimpedance from a current drive alone, for the test-mode derivation
xpt zt_p zt_n vdd vdd 0 0 closed_loop rsource=1e12
xst zts_p zts_n vdd vdd 0 0 closed_loop rsource=1e12 rf_length=5.74 cf_side=31 cin_side=100

* test-mode input impedance
xpf vdd vdd 0 hold_high forced_input
xsf vdd vdd 0 hold_high forced_input rf_length=5.74 cf_side=31 cin_side=100

* input-referred noise
xpn vdd vdd 0 noise_source
xsn vdd vdd 0 noise_source rf_length=5.74 cf_side=31 cin_side=100

.control
set num_threads=1
save i(v.xpdi.vinp) i(v.xpdi.voutp) i(v.xpdo.vinp) i(v.xpdo.voutp)
save i(v.xpdio.vinp) i(v.xpdio.voutp) i(v.xpdoo.vinp) i(v.xpdoo.voutp)
save i(v.xpdhi.vinp) i(v.xpdhi.voutp) i(v.xpdho.vinp) i(v.xpdho.voutp)
save i(v.xsdi.vinp) i(v.xsdi.voutp) i(v.xsdo.vinp) i(v.xsdo.voutp)
save i(v.xsdio.vinp) i(v.xsdio.voutp) i(v.xsdoo.vinp) i(v.xsdoo.voutp)
save i(v.xsdhi.vinp) i(v.xsdhi.voutp) i(v.xsdho.vinp) i(v.xsdho.voutp)
save i(v.xpci.vinp) i(v.xpci.vinn) i(v.xpci.voutp) i(v.xpci.voutn) i(v.xpci.vsense)
save i(v.xpco.vinp) i(v.xpco.vinn) i(v.xpco.voutp) i(v.xpco.voutn) i(v.xpco.vsense)
save i(v.xpcs.vinp) i(v.xpcs.vinn) i(v.xpcs.voutp) i(v.xpcs.voutn) i(v.xpcs.vsense)
save i(v.xphi.vinp) i(v.xphi.vinn) i(v.xphi.voutp) i(v.xphi.voutn) i(v.xphi.vsense)
save i(v.xpho.vinp) i(v.xpho.vinn) i(v.xpho.voutp) i(v.xpho.voutn) i(v.xpho.vsense)
save i(v.xphs.vinp) i(v.xphs.vinn) i(v.xphs.voutp) i(v.xphs.voutn) i(v.xphs.vsense)
save i(v.xsci.vinp) i(v.xsci.vinn) i(v.xsci.voutp) i(v.xsci.voutn) i(v.xsci.vsense)
save i(v.xsco.vinp) i(v.xsco.vinn) i(v.xsco.voutp) i(v.xsco.voutn) i(v.xsco.vsense)
save i(v.xscs.vinp) i(v.xscs.vinn) i(v.xscs.voutp) i(v.xscs.voutn) i(v.xscs.vsense)
save i(v.xshi.vinp) i(v.xshi.vinn) i(v.xshi.voutp) i(v.xshi.voutn) i(v.xshi.vsense)
save i(v.xsho.vinp) i(v.xsho.vinn) i(v.xsho.voutp) i(v.xsho.voutn) i(v.xsho.vsense)
save i(v.xshs.vinp) i(v.xshs.vinn) i(v.xshs.voutp) i(v.xshs.voutn) i(v.xshs.vsense)
save zp_p zs_p i(vprimary) vdd_primary xpf.inp xsf.inp xpt.outp xpt.outn xst.outp xst.outn
save xpn.outp xpn.outn xsn.outp xsn.outn onoise_spectrum inoise_spectrum

ac dec 20 1k 10g
let s = j(2*pi*frequency)
let yload = s*1e-12

* differential two-port per side, loop gain as the return ratio of the
* amplifier's forward transfer (Y21 replaced by the reciprocal Y12)
define dmloop(y11, y12, y21, y22, ys) -y12*(y21-y12)/((y11+ys)*(y22+yload)-y12*y12)
let loop_po = dmloop(-i(v.xpdio.vinp), -i(v.xpdoo.vinp), -i(v.xpdio.voutp), -i(v.xpdoo.voutp), 0)
let loop_so = dmloop(-i(v.xsdio.vinp), -i(v.xsdoo.vinp), -i(v.xsdio.voutp), -i(v.xsdoo.voutp), 0)

* hold high with open inputs, the shunt switched out
let loop_pho = dmloop(-i(v.xpdhi.vinp), -i(v.xpdho.vinp), -i(v.xpdhi.voutp), -i(v.xpdho.voutp), 0)
let loop_sho = dmloop(-i(v.xsdhi.vinp), -i(v.xsdho.vinp), -i(v.xsdhi.voutp), -i(v.xsdho.voutp), 0)

* With the normal source the loop gain sits near unity over a wide band
* (about rsource/Zbb for a matched input), so its unity crossing comes and
* goes with small shifts. We print instead the least margin over sources
* from the normal one up to open, in steps of 3 dB. A source whose loop
* never reaches unity is stable by the small-gain argument and is skipped.
let y11_p = -i(v.xpdi.vinp)
let y12_p = -i(v.xpdo.vinp)
let y21_p = -i(v.xpdi.voutp)
let y22_p = -i(v.xpdo.voutp)
let y11_s = -i(v.xsdi.vinp)
let y12_s = -i(v.xsdo.vinp)
let y21_s = -i(v.xsdi.voutp)
let y22_s = -i(v.xsdo.voutp)
let normal_p = 250
let normal_s = 1000

* open-loop gain of the primary, loaded as in the loop
let gain_ol = -(y21_p-y12_p)/(y22_p+yload-y12_p*y12_p/(y11_p+1/normal_p))
let logf = ln(real(frequency))
let last = length(logf) - 2
foreach side p s
  let least = 1000
  let rsource = normal_$side
  let step = 0
  while step <= 14
    if step < 14
      let loop = dmloop(y11_$side, y12_$side, y21_$side, y22_$side, 1/rsource)
    else
      let loop = dmloop(y11_$side, y12_$side, y21_$side, y22_$side, 0)
    end
    let logmag = ln(mag(loop))
    let phase = cph(loop)*180/pi
    let k = last
    while k >= 0
      if logmag[k] >= 0
        if logmag[k+1] < 0
          let share = logmag[k]/(logmag[k]-logmag[k+1])
          let margin = 180 + phase[k] + share*(phase[k+1]-phase[k])
          if margin < least
            let least = margin
          end
          break
        end
      end
      let k = k - 1
    end
    let rsource = rsource*sqrt(2)
    let step = step + 1
  end
  if least > 360
    let least = 0
  end
  let least_$side = least
end

* common-mode three-port (inputs, outputs, sense), summed over both sides;
* the CMFB return ratio replaces the forward sense-to-output term by its
* reciprocal
define det3(a11, a12, a13, a21, a22, a23, a31, a32, a33) a11*(a22*a33-a23*a32)-a12*(a21*a33-a23*a31)+a13*(a21*a32-a22*a31)
let source_pc = 2/250
let source_ph = 0
let source_sc = 2/1000
let source_sh = 0
foreach mode pc ph sc sh
  set drive = x{$mode}i
  let a11 = -i(v.{$drive}.vinp)-i(v.{$drive}.vinn)+source_$mode
  let a21 = -i(v.{$drive}.voutp)-i(v.{$drive}.voutn)
  let a31 = -i(v.{$drive}.vsense)
  set drive = x{$mode}o
  let a12 = -i(v.{$drive}.vinp)-i(v.{$drive}.vinn)
  let a22 = -i(v.{$drive}.voutp)-i(v.{$drive}.voutn)+2*yload
  let a32 = -i(v.{$drive}.vsense)
  set drive = x{$mode}s
  let a13 = -i(v.{$drive}.vinp)-i(v.{$drive}.vinn)
  let a23 = -i(v.{$drive}.voutp)-i(v.{$drive}.voutn)
  let a33 = -i(v.{$drive}.vsense)
  let loop_$mode = det3(a11, a12, a13, a21, a22, a23, a31, a32, a33)/det3(a11, a12, a13, a21, a22, a32, a31, a32, a33) - 1
end

* phase margin at the last unity crossing; none gives 0
foreach name loop_po loop_so loop_pho loop_sho loop_pc loop_ph loop_sc loop_sh
  let logmag = ln(mag($name))
  let phase = cph($name)*180/pi
  let margin = 0
  let k = last
  while k >= 0
    if logmag[k] >= 0
      if logmag[k+1] < 0
        let share = logmag[k]/(logmag[k]-logmag[k+1])
        let margin = 180 + phase[k] + share*(phase[k+1]-phase[k])
        break
      end
    end
    let k = k - 1
  end
  let margin_$name = margin
end
echo "pm_deg = $&least_p"
echo "pm_deg = $&margin_loop_po"
echo "pm_deg = $&margin_loop_pho"
echo "pm_deg = $&least_s"
echo "pm_deg = $&margin_loop_so"
echo "pm_deg = $&margin_loop_sho"
echo "cmfb_pm_deg = $&margin_loop_pc"
echo "cmfb_pm_deg = $&margin_loop_ph"
echo "cmfb_pm_deg = $&margin_loop_sc"
echo "cmfb_pm_deg = $&margin_loop_sh"

* dominant pole of the open-loop gain
let gain_mag = mag(gain_ol)
let corner = gain_mag[0]/sqrt(2)
let dominant = 0
let k = 0
while k <= last
  if gain_mag[k+1] < corner
    let share = (ln(gain_mag[k])-ln(corner))/(ln(gain_mag[k])-ln(gain_mag[k+1]))
    let dominant = exp(logf[k] + share*(logf[k+1]-logf[k]))/1e6
    break
  end
  let k = k + 1
end
let gain_db = db(gain_mag[0])
echo "gain_ol_db = $&gain_db"
echo "f_dominant_mhz = $&dominant"

* 10 MHz and 1 MHz are points 80 and 60 of the sweep above, whose operating point
* they share, so they are read from it rather than from an .ac of their own
let at10 = 80
let at1 = 60
let zbb_p = v(zp_p)[at10]
let zbb_s = v(zs_p)[at10]
let zbb_mag = mag(zbb_p)
let zbb_phase = cph(zbb_p)*180/pi
echo "zbb_ohm = $&zbb_mag"
echo "zbb_deg = $&zbb_phase"
set zbb_primary = $&zbb_mag
let zbb_mag = mag(zbb_s)
let zbb_phase = cph(zbb_s)*180/pi
echo "zbb_ohm = $&zbb_mag"
echo "zbb_deg = $&zbb_phase"
set zbb_secondary = $&zbb_mag
let zt_primary_10 = mag(v(xpt.outp)[at10] - v(xpt.outn)[at10])
let zt_secondary_10 = mag(v(xst.outp)[at10] - v(xst.outn)[at10])
set zt_primary_10 = $&zt_primary_10
set zt_secondary_10 = $&zt_secondary_10

* forced input against half of Zbb
let zforced = mag(v(xpf.inp)[at1])
let ratio = zforced/($zbb_primary/2)
echo "zforced_ohm = $&zforced"
echo "zforced_ratio = $&ratio"
let zforced = mag(v(xsf.inp)[at1])
let ratio = zforced/($zbb_secondary/2)
echo "zforced_ohm = $&zforced"
echo "zforced_ratio = $&ratio"

* transimpedance at 10 MHz over 1 MHz
let zt_ratio = $zt_primary_10/mag(v(xpt.outp)[at1] - v(xpt.outn)[at1])
echo "zt_ratio = $&zt_ratio"
let zt_ratio = $zt_secondary_10/mag(v(xst.outp)[at1] - v(xst.outn)[at1])
echo "zt_ratio = $&zt_ratio"

* differential output noise over the gain from the EMF
noise v(xpn.outp, xpn.outn) v.xpn.vemf lin 1 10meg 10meg
let density = inoise_spectrum*1e9
echo "noise_in_nv = $&density"
noise v(xsn.outp, xsn.outn) v.xsn.vemf lin 1 10meg 10meg
let density = inoise_spectrum*1e9
echo "noise_in_nv = $&density"

* supply power from a transient, with the probes' coupling elements made
* negligible first because the 1 F and 1 MH parts stall the time step
foreach probe xpdi xpdo xpci xpco xpcs xpdio xpdoo xpdhi xpdho xphi xpho xphs xsdi xsdo xsci xsco xscs xsdio xsdoo xsdhi xsdho xshi xsho xshs
  foreach port inp inn outp outn sense
    alter @c.{$probe}.c{$port}[capacitance] = 1e-15
  end
  alter @l.{$probe}.lsp[inductance] = 1e-9
  alter @l.{$probe}.lsn[inductance] = 1e-9
end
tran 1n 300n
meas tran supply_current avg i(vprimary) from=200n to=300n
let power = -supply_current*v(vdd_primary)[0]*1e3
echo "tia_power_mw = $&power"
rusage all
.endc
.end
