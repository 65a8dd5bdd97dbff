kemix noise bench blocks
.include {{header}}
.include {{netlist}}

* The drawn core's netlist is flat, so the lone switch comes from the quad's own schematic.
.include {{switch_quad}}

vsupply vdd 0 {{vdd}}

* Each block has a bias block of its own, because every AC source below is
* driven at once and a shared vcm would carry one block's drive into another.
.subckt tia_reference ibias vcm vdd vss
xbias ibias spare1 spare2 spare3 ibias_gm vcm vdd vss bias
xdiode1 spare1 spare1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode2 spare2 spare2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3 spare3 spare3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgmdiode ibias_gm ibias_gm vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends tia_reference

.subckt gm_reference ibias vcm vdd vss
xbias spare0 spare1 spare2 spare3 ibias vcm vdd vss bias
xdiode0 spare0 spare0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode1 spare1 spare1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode2 spare2 spare2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode3 spare3 spare3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends gm_reference

* TIA copies: differential and common-mode drive, and a noise copy whose
* inputs return through the source resistance to a node that reaches vcm
* only through 200 kohm, as the RF node does through rbias
.subckt tia_copies dp dn dop don cp cop np nn nop non vdd vss source=240 rf_length=19.2 cf_side=28 cin_side=72
xrefd ibiasd vcmd vdd vss tia_reference
xtiad dp dn dop don vss vcmd ibiasd vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
idp vss dp dc 0 ac 1
idn vss dn dc 0 ac 1 180
cdop dop vss 1p
cdon don vss 1p

xrefc ibiasc vcmc vdd vss tia_reference
xtiac cp cn cop con vss vcmc ibiasc vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
icp vss cp dc 0 ac 1
icn vss cn dc 0 ac 1
ccop cop vss 1p
ccon con vss 1p

xrefn ibiasn vcmn vdd vss tia_reference
xtian np nn nop non vss vcmn ibiasn vdd vss tia rf_length={rf_length} cf_side={cf_side} cin_side={cin_side}
rnp np return {source} noisy=0
rnn nn return {source} noisy=0
rreturn return vcmn 200k noisy=0
cnop nop vss 1p
cnon non vss 1p
.ends tia_copies

* one switch on, its output held at AC by 1 uF and at DC by its own vcm
xswref swbias swvcm vdd 0 tia_reference
xswitch swin vdd 0 0 0 swout swoff swoff swoff swvcm vdd 0 switch_quad
rswout swout swvcm 200k noisy=0
cswout swout 0 1u
rswoff swoff swvcm 200k noisy=0
cswoff swoff 0 1u
iswitch 0 swin dc 0 ac 1m
xswload swbias swbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* primary and secondary TIAs
xprimary tdp tdn tdop tdon tcp tcop tnp tnn tnop tnon vdd 0 tia_copies source={{primary_source}} {{primary_parameters}}
xsecondary sdp sdn sdop sdon scp scop snp snn snop snon vdd 0 tia_copies source={{secondary_source}} {{secondary_parameters}}

* Gm cell: output AC-shorted through a noiseless 1 ohm sense, DC through 200 kohm
* to its own vcm, where the servo holds it
xgref gbias gvcm vdd 0 gm_reference
xgm gin gout gout gvcm gbias vdd 0 gm_cell
vgin gsrc 0 dc 0 ac 1
rgin gsrc gin 25 noisy=0
rgsense gout gshort 1 noisy=0
cgshort gshort 0 1u
rgreturn gshort gvcm 200k noisy=0

* Gm cell output resistance against an 800 ohm AC load
xgrref grbias grvcm vdd 0 gm_reference
xgr grin grout grout grvcm grbias vdd 0 gm_cell
rgrin grin 0 25 noisy=0
rgrload grout grreturn 800 noisy=0
cgrreturn grreturn 0 1u
rgrreturn grreturn grvcm 200k noisy=0
igrout 0 grout dc 0 ac 1m

* Plain Newton from nothing fails on every operating point here, so gmin stepping
* starts at once.
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the switch at the LO and the TIAs at the IF from one operating point. ngspice runs a
* linear sweep of two points at its start only, so this one has three.
ac lin 3 {{fif}} {{flo}}
wrdata switch.dat v(swin) v(tdp) v(sdp)
wrdata tia.dat v(tdp) v(tdn) v(tdop) v(tdon) v(tcp) v(sdp) v(sdn) v(sdop) v(sdon) v(scp)
noise v(tnop,tnon) i.xprimary.idp lin 1 {{fif}} {{fif}}
wrdata tia_noise_primary.dat onoise_spectrum
noise v(snop,snon) i.xsecondary.idp lin 1 {{fif}} {{fif}}
wrdata tia_noise_secondary.dat onoise_spectrum
ac dec 20 100meg 20g
wrdata gm.dat v(gin) v(gout,gshort) v(grout)
noise v(gout,gshort) vgin dec 20 100meg 20g
setplot previous
wrdata gm_noise.dat onoise_spectrum
rusage all
.endc
.end
