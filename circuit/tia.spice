* baseband TIA, two stages with resistive-sensing CMFB
.subckt tia inp inn outp outn hold vcm ibias vdd vss rf_length=19.2 cf_side=28 cin_side=62

* bias
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA in weak inversion, pin at 0.64 to 0.74 V
XMB1 pbias ibias bias_source vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 8x density, delta-Vgs across RB sets the mirror current
XRB bias_source vss vss sky130_fd_pr__res_high_po w=1.41 l=16 $ about 3.9 kohm, 20 uA at tt with a weak PTAT/R trend
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA PMOS reference

* first stage, diode and cross-coupled load
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 15x, 300 uA pair tail
XMIP first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ lvt, long and wide for weak inversion and drain headroom at ff
XMIN first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ matched to XMIP
XMLA first_p first_p vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.2 ad=5.104 as=5.104 pd=35.78 ps=35.78 $ diode share of the load, 0.59 of 30 um
XMLB first_n first_n vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.2 ad=5.104 as=5.104 pd=35.78 ps=35.78 $ matched to XMLA
XMXA first_p first_n vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.2 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ cross-coupled share 0.7 of the diode, first-stage gain about 4
XMXB first_n first_p vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.2 ad=3.596 as=3.596 pd=25.38 ps=25.38 $ matched to XMXA
XMKP first_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 6 uA keeps the second stage alive at power-up
XMKN first_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMKP

* second stage, loads set by the CMFB
XM2N outn first_p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.2 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ 3.3x the load, about 500 uA
XM2P outp first_n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.2 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ matched to XM2N
XMLN outn pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 5x XMPD, carries the second-stage current
XMLP outp pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to XMLN

* Miller compensation
XRZP outp miller_p vss sky130_fd_pr__res_high_po w=1.41 l=4 $ about 1 kohm, puts the Miller zero in the left half plane
XRZN outn miller_n vss sky130_fd_pr__res_high_po w=1.41 l=4 $ matched to XRZP
XCMP miller_p first_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF, open-loop pole near the 21 MHz feedback pole so Zbb stays flat
XCMN miller_n first_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matched to XCMP

* feedback
XRFP inp outp vss sky130_fd_pr__res_high_po w=1.41 l={rf_length} $ rf_length 19.2 gives 4.7 kohm
XRFN inn outn vss sky130_fd_pr__res_high_po w=1.41 l={rf_length} $ matched to XRFP
XCFP inp outp sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side} $ cf_side 28 gives 1.6 pF, feedback pole 21 MHz
XCFN inn outn sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side} $ matched to XCFP

* input shunt, opened in hold to keep the input common-mode loop clear of it
XCIP inp shunt_p sky130_fd_pr__cap_mim_m3_1 w={cin_side} l={cin_side} $ cin_side 62 gives 7.8 pF, about 11 pF with the pair gate
XCIN inn shunt_n sky130_fd_pr__cap_mim_m3_1 w={cin_side} l={cin_side} $ matched to XCIP
XSCP shunt_p holdb vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ about 3 ohm on, under a tenth of the shunt at 3 fLO
XSCN shunt_n holdb vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 $ matched to XSCP

* common-mode sensing
XRSOP outp sense_out vss sky130_fd_pr__res_high_po w=1.41 l=6.61 $ 1.8 kohm, also the output load that sets the second-stage gain
XRSON outn sense_out vss sky130_fd_pr__res_high_po w=1.41 l=6.61 $ matched to XRSOP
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
XMEO pload cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 4.25x, about 90 uA into the load reference
* In hold XMPD becomes a current source set by a replica of the vcm side,
* so pload is a high-impedance node and the load devices add a second gain
* stage to the input common-mode loop.
XMPD pload pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one fifth of XMLN
XSDN pgate holdb pload vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed with hold low, gate at 0.6 V
XSRN pgate hold preplica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closed with hold high
XMRO preplica cmfb_dummy vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 2.125x XMED, 42 uA
XMPR preplica preplica vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of XMPD, so XMPD carries 4.25x the vcm-side current as XMEO does
XCCP outp pload sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, common-mode Miller for the hold loop
XCCN outn pload sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ matched to XCCP
.ends tia
