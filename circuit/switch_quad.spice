* switch_quad: four passive mixer switches

.subckt switch_quad in lo0 lo1 lo2 lo3 out0 out1 out2 out3 vdd vss
* drawn as 24 fingers of 5.2 um with the in side on the 12 shared strips, body in deep n-well
XSW0 in lo0 out0 vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 10 ohm at 1.3 V drive, vcm 0.5 V
XSW1 in lo1 out1 vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 10 ohm at 1.3 V drive, vcm 0.5 V
XSW2 in lo2 out2 vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 10 ohm at 1.3 V drive, vcm 0.5 V
XSW3 in lo3 out3 vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 10 ohm at 1.3 V drive, vcm 0.5 V
.ends switch_quad
