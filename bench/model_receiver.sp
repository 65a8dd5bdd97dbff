kemix model parameters: the whole receiver of one sample, LO transient and forced states
.include {{header}}
.include {{netlist}}
{{top}}
{{options}}

vsupply vdd 0 {{vdd}}
vclk clksrc 0 pulse(0 {{vdd}} 0 50p 50p {{half_period}} {{period}})
rclk clksrc clk 50
vhold holdsrc 0 pwl(0 {{vdd}} 3n {{vdd}} 3.05n 0)
rhold holdsrc hold 50
vforce0 force0 0 0
vforce1 force1 0 0
vforce2 force2 0 0
vforce3 force3 0 0
vforce4 force4 0 0
vforce5 force5 0 0
vforce6 force6 0 0
vforce7 force7 0 0

vrf emf 0 dc 0 ac 1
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
{{nodeset}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{{analyses}}
rusage all
.endc
.end
