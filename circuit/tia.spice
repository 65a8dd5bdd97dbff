* baseband TIA, two-stage Miller with resistive-sensing CMFB
.subckt tia inp inn outp outn hold vcm ibias vdd vss rf_length=19.2 cf_side=25

* bias mirror
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first stage
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMIP first_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMIN first_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMLA first_p first_cm vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMLB first_n first_cm vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XR1P first_p first_cm vss sky130_fd_pr__res_high_po w=1.41 l=6.2
XR1N first_n first_cm vss sky130_fd_pr__res_high_po w=1.41 l=6.2
XMK first_cm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
XM2N outn first_p vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XM2P outp first_n vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMLN outn pload vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMLP outp pload vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Miller compensation
XCCN first_p outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCCP first_n outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* feedback
XRFP inp outp vss sky130_fd_pr__res_high_po w=1.41 l={rf_length}
XRFN inn outn vss sky130_fd_pr__res_high_po w=1.41 l={rf_length}
XCFP inp outp sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}
XCFN inn outn sky130_fd_pr__cap_mim_m3_1 w={cf_side} l={cf_side}

* input shunt
XCIP inp vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XCIN inn vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86

* common-mode sensing
XRSOP outp sense_out vss sky130_fd_pr__res_high_po w=1.41 l=9
XRSON outn sense_out vss sky130_fd_pr__res_high_po w=1.41 l=9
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
XMEA cmfb_mirror sense cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEB cmfb_dummy vcm cmfb_tail cmfb_tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMEM cmfb_mirror cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMED cmfb_dummy cmfb_dummy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEO pload cmfb_mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPD pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends tia
