kemix receiver behind the analog ESD pad and a 1 nH bond wire, 400 MHz LO, -50 dBm at 410 MHz
.include circuit/kemix.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_ef_io__analog.spice

.param flo=400e6
.param frf=410e6
.param emf=2e-3

* supply, hold high for the first 3 ns to start the divider, force low
vsupply vdd 0 {vdd}
vhold holdsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rhold holdsrc hold 50
vforce force 0 0

* 800 MHz bench clock, 50 ps edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 0 50p 50p {0.5/(2*flo)-50p} {1/(2*flo)})
rclk clksrc clk 50

* antenna: -50 dBm available, 50 ohm, off-chip DC block; S11 is read at port, the
* board side of the bond wire
vrf emf 0 sin(0 {emf} {frf})
rsource emf port 50
cblock port portdc 100n
vport portdc bond 0
lbond bond pad 1n

* analog pad with its ESD diodes, every supply pin on the bench's supply
xpad rf 0 0 0 0 vdd vdd vdd 0 vdd vdd vdd 0 pad sky130_ef_io__analog_esd_pad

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

* The pad netlist gives each ESD diode's area and perimeter in layout units (5e13 and
* 1.02e8 for 50 um2 and 102 um), while the kit's diode models read um2 and um; taken
* as written they would make a 0.3 F capacitor. The diodes get their drawn size here.
alter @d.xpad.d0[area] = 50
alter @d.xpad.d0[pj] = 102
alter @d.xpad.d1[area] = 50
alter @d.xpad.d1[pj] = 102
alter @d.xpad.d2[area] = 50
alter @d.xpad.d2[pj] = 102
alter @d.xpad.d3[area] = 50
alter @d.xpad.d3[pj] = 102
alter @d.xpad.d4[area] = 50
alter @d.xpad.d4[pj] = 102
alter @d.xpad.d5[area] = 50
alter @d.xpad.d5[pj] = 102
alter @d.xpad.d6[area] = 50
alter @d.xpad.d6[pj] = 102
alter @d.xpad.d7[area] = 50
alter @d.xpad.d7[pj] = 102
alter @d.xpad.d8[area] = 50
alter @d.xpad.d8[pj] = 102
alter @d.xpad.d9[area] = 50
alter @d.xpad.d9[pj] = 102

save v(emf) v(port) i(vport) i(vsupply) v(bbpi_p) v(bbpi_n) v(bbpq_p) v(bbpq_n)
+ v(bbsi_p) v(bbsi_n) v(bbsq_p) v(bbsq_n) v(xdut.gmo) v(xdut.vcm)
tran 5p 200n 0 10p
set wr_singlescale
set wr_vecnames
wrdata receiver.dat v(emf) v(port) i(vport) i(vsupply) v(bbpi_p) v(bbpi_n) v(bbpq_p) v(bbpq_n) v(bbsi_p) v(bbsi_n) v(bbsq_p) v(bbsq_n) v(xdut.gmo) v(xdut.vcm)
rusage all
.endc
.end
