* switch_quad: four passive mixer switches

.subckt switch_quad in lo0 lo1 lo2 lo3 out0 out1 out2 out3 body vdd vss
* Drawn as 24 fingers of 5.2 um with the in side on the 12 shared strips. The body is the
* quad's own p-well in deep n-well, held at vcm, so the switches see no body effect.
XSW0 in lo0 out0 body sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 8.3 ohm at tt, 10.5 ohm at ss with the gate at vdd
XSW1 in lo1 out1 body sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 8.3 ohm at tt, 10.5 ohm at ss with the gate at vdd
XSW2 in lo2 out2 body sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 8.3 ohm at tt, 10.5 ohm at ss with the gate at vdd
XSW3 in lo3 out3 body sky130_fd_pr__nfet_01v8 w=125 l=0.15 ad=31 as=31 pd=137 ps=137 $ 8.3 ohm at tt, 10.5 ohm at ss with the gate at vdd
.ends switch_quad
