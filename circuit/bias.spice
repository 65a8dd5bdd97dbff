* bias: constant-gm reference with start-up, five 20 uA outputs and vcm
.subckt bias ibias_tia0 ibias_tia1 ibias_tia2 ibias_tia3 ibias_gm vcm vdd vss

* beta multiplier, K = 4
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, narrows the corner spread
XMN2A pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of four, K = 4
XMN2B pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of four, K = 4
XMN2C pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of four, K = 4
XMN2D pb nb ns vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one of four, K = 4
XRS ns vss vss sky130_fd_pr__res_high_po w=0.69 l=5.6 $ 20 uA at tt
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/um, 1% current match
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/um, 1% current match

* start-up
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMS2 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides XMS1 once nb is up
XMS3 pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb down from the zero state

* outputs
XMO0 ibias_tia0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, copy of XMP2
XMO1 ibias_tia1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, copy of XMP2
XMO2 ibias_tia2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, copy of XMP2
XMO3 ibias_tia3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, copy of XMP2
XMO4 ibias_gm pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, copy of XMP2

* vcm from vdd and a diode voltage, which move in opposite directions over the corners
XMPV vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA into the diode
XMNV vref vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.64 V at tt
XRV1 vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=319 $ 152 kohm, 6% weight on vdd
XRV2 vref vcm vss sky130_fd_pr__res_high_po w=0.69 l=32 $ 15 kohm, 62% weight on vref
XRV3 vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=51 $ 24 kohm to ground: vcm 0.46 V at ss, so the switches see 1.16 V of gate drive at 1.62 V
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF bypass for the 10 kohm source

.ends bias
