* baseband TIA, two-stage Miller with resistive-sensing CMFB
.subckt tia inp inn outp outn hold vcm ibias vdd vss rf_length=19.2 cf_side=28 cin_side=62

* bias mirror
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB1 pbias ibias bias_source vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRB bias_source vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMIP first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
XMIN first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58
XMLA first_p first_p vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.2 ad=3.306 as=3.306 pd=23.38 ps=23.38
XMLB first_n first_n vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=0.2 ad=3.306 as=3.306 pd=23.38 ps=23.38
XMXA first_p first_n vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.2 ad=2.494 as=2.494 pd=17.78 ps=17.78
XMXB first_n first_p vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.2 ad=2.494 as=2.494 pd=17.78 ps=17.78
XMKP first_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN first_n pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
XM2N outn first_p vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.2 ad=29.0 as=29.0 pd=200.58 ps=200.58
XM2P outp first_n vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.2 ad=29.0 as=29.0 pd=200.58 ps=200.58
XMLN outn pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMLP outp pload vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Miller compensation
*XCCN first_p outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
*XCCP first_n outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* feedback
XRFP inp outp vss sky130_fd_pr__res_high_po w=1.41 l={rf_length}
XRFN inn outn vss sky130_fd_pr__res_high_po w=1.41 l={rf_length}
XCFP inp outp sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
XCFN inn outn sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}

* input shunt
XCIP inp vss sky130_fd_pr__cap_mim_m3_1 w={cin_side} l={cin_side}
XCIN inn vss sky130_fd_pr__cap_mim_m3_1 w={cin_side} l={cin_side}

* common-mode sensing
XRSOP outp sense_out vss sky130_fd_pr__res_high_po w=1.41 l=4.88
XRSON outn sense_out vss sky130_fd_pr__res_high_po w=1.41 l=4.88
XRSIP inp sense_in vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRSIN inn sense_in vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XINVN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINVP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTON sense_out holdb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTOP sense_out hold sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTIN sense_in hold sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTIP sense_in holdb sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode error amplifier
XMTE cmfb_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEA cmfb_mirror sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEB cmfb_dummy vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEM cmfb_mirror cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMED cmfb_dummy cmfb_dummy vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEO pload cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMPD pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends tia
