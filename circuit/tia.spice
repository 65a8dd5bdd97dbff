* baseband TIA, two stages with resistive-sensing CMFB
.subckt tia inp inn outp outn hold vcm ibias vdd vss rf_length=19.2 cf_side=28 cin_side=84

* bias
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA in weak inversion, pin at 0.64 to 0.74 V
XMB1 pbias ibias bias_source vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 8x density, delta-Vgs across RB sets the mirror current
XRB bias_source vss vss sky130_fd_pr__res_high_po w=1.41 l=16 $ about 3.9 kohm, 20 uA at tt with a weak PTAT/R trend
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA PMOS reference

* first stage, resistive load to a common-mode node
* The load resistors carry the pair current down to first_cm, which XMLA and
* XMLB hold from the first-stage outputs. Their noise is common mode only, so
* the differential noise of the load is that of the resistors alone.
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=4 ad=58 as=87 pd=401.16 ps=601.74 $ 50x, 1 mA pair tail
XMIP first_p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 $ lvt, 7.0 mS at 0.49 mA; L 0.5 and bulk at vdd raise Vsg for drain room at ff and 85 C
XMIN first_n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=10 ad=145 as=174 pd=1002.9 ps=1203.48 $ matched to XMIP
XRLP first_p first_cm vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ about 765 ohm, first-stage gain about 4 with the pair's 2.6 kohm, 0.37 V drop at tt
XRLN first_n first_cm vss sky130_fd_pr__res_high_po w=1.41 l=2.1 $ matched to XRLP
XMLA first_cm first_p vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=2 ad=36.25 as=72.5 pd=250.58 ps=501.16 $ wide, first stage sits at 0.66 V at ff below the pair source
XMLB first_cm first_n vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=2 ad=36.25 as=72.5 pd=250.58 ps=501.16 $ matched to XMLA
XMKP first_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 6 uA keeps the second stage alive at power-up
XMKN first_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMKP

* second stage, loads set by the CMFB
XM2N outn first_p vss vss sky130_fd_pr__nfet_01v8 w=225 l=0.5 nf=2 ad=32.625 as=65.25 pd=225.58 ps=451.16 $ 0.9x XMLA at its length, about 460 uA
XM2P outp first_n vss vss sky130_fd_pr__nfet_01v8 w=225 l=0.5 nf=2 ad=32.625 as=65.25 pd=225.58 ps=451.16 $ matched to XM2N
XMLN outn pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x XMPD, carries the second-stage current
XMLP outp pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to XMLN

* Miller compensation
XRZP outp miller_p vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ about 640 ohm, keeps the Miller zero in the left half plane
XRZN outn miller_n vss sky130_fd_pr__res_high_po w=1.41 l=1.5 $ matched to XRZP
XCMP miller_p first_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, open-loop pole near the 21 MHz feedback pole so Zbb stays flat
XCMN miller_n first_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matched to XCMP

* feedback
XRFP inp outp vss sky130_fd_pr__res_high_po w=1.41 l={rf_length} $ rf_length 19.2 gives 4.7 kohm
XRFN inn outn vss sky130_fd_pr__res_high_po w=1.41 l={rf_length} $ matched to XRFP
XCFP inp outp sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side} $ cf_side 28 gives 1.6 pF, feedback pole 21 MHz
XCFN inn outn sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side} $ matched to XCFP

* input shunt, opened in hold to keep the input common-mode loop clear of it
XCIP inp shunt_p sky130_fd_pr__cap_mim_m3_1 w={cin_side} l={cin_side} $ cin_side 84 gives 14.2 pF, which holds S11 under -9 dB at ss
XCIN inn shunt_n sky130_fd_pr__cap_mim_m3_1 w={cin_side} l={cin_side} $ matched to XCIP
XSCP shunt_p holdb vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ about 3 ohm on, under a tenth of the shunt at 3 fLO
XSCN shunt_n holdb vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ matched to XSCP

* common-mode sensing
XRSOP outp sense_out vss sky130_fd_pr__res_high_po w=1.41 l=2.5 $ about 870 ohm, also the output load that sets the second-stage gain to about 3
XRSON outn sense_out vss sky130_fd_pr__res_high_po w=1.41 l=2.5 $ matched to XRSOP
XRSIP inp sense_in vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kohm, light load on the input
XRSIN inn sense_in vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ matched to XRSIP
XRLAG sense_in lag vss sky130_fd_pr__res_high_po w=0.35 l=13 $ 12 kohm, lag zero near 5 MHz
XCLAG lag vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, a third of the input sense above 5 MHz
XINVN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XINVP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XTON sense_out holdb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch at 0.5 V, gate drive from the NMOS side
XTOP sense_out hold sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size
XTIN sense_in hold sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch at 0.5 V, gate drive from the NMOS side
XTIP sense_in holdb sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum size

* common-mode error amplifier
XMTE cmfb_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x, 40 uA error amplifier tail
XMEA cmfb_mirror sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, sense input at 0.5 V
XMEB cmfb_dummy vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMEA
XMEM cmfb_mirror cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 uA diode
XMED cmfb_dummy cmfb_dummy vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMEM
XMEO pload cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.365 as=5.365 pd=37.58 ps=37.58 $ 4.6x, about 90 uA into the load reference, centres the output level between ss and ff
* In hold XMPD becomes a current source set by a replica of the vcm side,
* so pload is a high-impedance node and the load devices add a second gain
* stage to the input common-mode loop.
XMPD pload pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one fifth of XMLN
XSDN pgate holdb pload vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed with hold low, gate at 0.6 V
XSRN pgate hold preplica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed with hold high
XMRO preplica cmfb_dummy vss vss sky130_fd_pr__nfet_01v8 w=9.25 l=0.5 ad=2.68 as=2.68 pd=19.08 ps=19.08 $ 2.3x XMED, 46 uA
XMPR preplica preplica vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of XMPD, so XMPD carries 4.6x the vcm-side current as XMEO does
XCCP outp pload sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, common-mode Miller for the hold loop, 50 deg margin at ss_hv_cold
XCCN outn pload sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ matched to XCCP
.ends tia
