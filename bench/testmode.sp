kemix test mode, sequencer in d_cosim, clock stopped
.include {{header}}
.include {{netlist}}
{{top}}
vsupply vdd 0 {{vdd}}
vclk clksrc 0 0
rclk clksrc clk 50

vrf emf 0 sin(0 {{emf}} {{tone}})
rsource emf port 50
cblock port portdc 100n
vport portdc rf 0

xdut rf clk hold force0 force1 force2 force3 force4 force5 force6 force7
+ bbpi_p bbpi_n bbpq_p bbpq_n bbsi_p bbsi_n bbsq_p bbsq_n vdd 0 kemix
cbbpip bbpi_p 0 1p
cbbpin bbpi_n 0 1p
cbbpqp bbpq_p 0 1p
cbbpqn bbpq_n 0 1p
cbbsip bbsi_p 0 1p
cbbsin bbsi_n 0 1p
cbbsqp bbsq_p 0 1p
cbbsqn bbsq_n 0 1p

vtclk tclk 0 pulse(0 {{vdd}} 0 1n 1n 61.5n 125n)
vreset reset 0 pwl(0 0 100n 0 101n {{vdd}})
venable enable 0 pwl(0 0 {{enable}} 0 {{enable_edge}} {{vdd}})
aadc [tclk reset enable] [dtclk dreset denable] adc
.model adc adc_bridge(in_low={{half}} in_high={{half}})
aseq [dtclk dreset denable] [dhold dforce0 dforce1 dforce2 dforce3 dforce4 dforce5 dforce6 dforce7 ddone] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
adac [dhold dforce0 dforce1 dforce2 dforce3 dforce4 dforce5 dforce6 dforce7] [hold force0 force1 force2 force3 force4 force5 force6 force7] dac
.model dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)

* no .noise runs here, so KLU is safe
.options klu

.control
set num_threads=1
save v(port) v(hold) v(force0) v(force1) v(force2) v(force3) v(force4) v(force5) v(force6) v(force7)
+ v(bbpi_p) v(bbpi_n) v(bbpq_p) v(bbpq_n) v(bbsi_p) v(bbsi_n) v(bbsq_p) v(bbsq_n)
+ v(xdut.gmo) v(xdut.vcm)
{{imbalance}}
* 5 ns is 200 points a period of the 1 MHz tone, and the test clock's edges set
* their own points
tran 5n {{stop}} 0 5n
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(port) v(hold) v(force0) v(force1) v(force2) v(force3) v(force4) v(force5) v(force6) v(force7) v(bbpi_p) v(bbpi_n) v(bbpq_p) v(bbpq_n) v(bbsi_p) v(bbsi_n) v(bbsq_p) v(bbsq_n)
wrdata gmo.dat v(xdut.gmo) v(xdut.vcm)
rusage all
.endc
.end
