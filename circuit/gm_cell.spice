* gm_cell: inverter transconductor with a slow servo on its PMOS gate bias
.subckt gm_cell in out sense vcm ibias vdd vss

* transconductor
XMN out gn vss vss sky130_fd_pr__nfet_01v8 w=218 l=0.18 ad=63.2 as=63.2 pd=436.6 ps=436.6
XMP out gp vdd vdd sky130_fd_pr__pfet_01v8 w=242 l=0.18 ad=70.2 as=70.2 pd=484.6 ps=484.6
XCN in gn sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCP in gp sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XRN ibias gn vss sky130_fd_pr__res_high_po w=0.35 l=2000
XRP pbias gp vss sky130_fd_pr__res_high_po w=0.35 l=2000

* NMOS gate reference
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 ad=0.35 as=0.35 pd=2.98 ps=2.98

* PMOS replica, fixed and trimmed halves
XMR pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.18 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMF pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.18 ad=0.28 as=0.28 pd=2.5 ps=2.5
XMS pbias trim strim vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS strim vss vss sky130_fd_pr__res_high_po w=0.35 l=25

* servo amplifier bias
XMB pref ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMT1 s1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT2 s2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* servo amplifier
XRD s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=3000
XM1 mir vcm s1 s1 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 trim filt s2 s2 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mir mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN2 trim mir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCA trim vss sky130_fd_pr__cap_mim_m3_1 w=98 l=98

* sense filter
XRF sense filt vss sky130_fd_pr__res_high_po w=0.35 l=1000
XCF filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends gm_cell
