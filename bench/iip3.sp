kemix out-of-band IIP3, tones at 490 and 570 MHz, reference at 390 MHz
.include circuit/kemix.spice

.param flo=400e6
.param ftone1=490e6
.param ftone2=570e6
.param fref=390e6
* -20 dBm for each tone, -50 dBm for the reference
.param emftone=63.2e-3
.param emfref=2e-3

* supply, hold high for the first 3 ns to start the divider, force low
vsupply vdd 0 {vdd}
vhold holdsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rhold holdsrc hold 50
vforce force 0 0

* 800 MHz bench clock, 50 ps edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 0 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)})
rclk clksrc clk 50

* antenna: two blockers and an in-band reference below the LO, 50 ohm, off-chip DC block
vtone1 emf tone2 sin(0 {emftone} {ftone1})
vtone2 tone2 ref sin(0 {emftone} {ftone2})
vref ref 0 sin(0 {emfref} {fref})
rsource emf port 50
cblock port portdc 100n
vport portdc rf 0

xdut rf clk hold force force force force force force force force
+ bbpi_p bbpi_n bbpq_p bbpq_n bbsi_p bbsi_n bbsq_p bbsq_n vdd 0 kemix

* ADC driver inputs
cbbpip bbpi_p 0 1p
cbbpin bbpi_n 0 1p
cbbpqp bbpq_p 0 1p
cbbpqn bbpq_n 0 1p
cbbsip bbsi_p 0 1p
cbbsin bbsi_n 0 1p
cbbsqp bbsq_p 0 1p
cbbsqn bbsq_n 0 1p

* no .noise runs here, so KLU is safe
.options klu

.control
set num_threads=1
save v(port) v(bbpi_p) v(bbpi_n) v(bbpq_p) v(bbpq_n)
+ v(bbsi_p) v(bbsi_n) v(bbsq_p) v(bbsq_n)
+ v(xdut.bbp0) v(xdut.bbp1) v(xdut.bbp2) v(xdut.bbp3)
+ v(xdut.bbs0) v(xdut.bbs1) v(xdut.bbs2) v(xdut.bbs3)
tran 5p 200n 0 10p
set wr_singlescale
set wr_vecnames
wrdata iip3.dat v(port) v(bbpi_p) v(bbpi_n) v(bbpq_p) v(bbpq_n) v(bbsi_p) v(bbsi_n) v(bbsq_p) v(bbsq_n)
+ v(xdut.bbp0) v(xdut.bbp1) v(xdut.bbp2) v(xdut.bbp3)
+ v(xdut.bbs0) v(xdut.bbs1) v(xdut.bbs2) v(xdut.bbs3)
rusage all
.endc
.end
