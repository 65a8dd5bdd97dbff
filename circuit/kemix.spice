* kemix receiver front end, top level

.include core.spice
.include gm_cell.spice
.include tia.spice
.include bias.spice

.subckt kemix rf clk hold force0 force1 force2 force3 force4 force5 force6 force7
+ bbpi_p bbpi_n bbpq_p bbpq_n bbsi_p bbsi_n bbsq_p bbsq_n vdd vss

* LO generator and both switch quads
xcore clk hold force0 force1 force2 force3 force4 force5 force6 force7 rf gmo
+ bbp0 bbp1 bbp2 bbp3 bbs0 bbs1 bbs2 bbs3 body vdd vss core

* Switch body at vcm through its own filter. The LO edges reach the p-well through the
* switches' gate-to-body capacitance, and on vcm itself they made 9 mV peak to peak.
xrbody vcm body vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kohm, no DC current
xcbody body vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds the p-well at the LO

* RF node bias with no switch on. 200 kohm rather than 20 kohm, because the 1 MHz test
* tone through 20 kohm moved vcm by a sixth of the port voltage and the TIAs' hold-mode
* CMFB followed it, doubling a forced input's apparent impedance.
xrbias rf vcm vss sky130_fd_pr__res_high_po w=0.35 l=214

* secondary path transconductor, servo senses its own output
xgm rf gmo gmo vcm ibias_gm vdd vss gm_cell

* baseband TIAs
xtiapi bbp0 bbp2 bbpi_p bbpi_n hold vcm ibias_tia0 vdd vss tia
xtiapq bbp1 bbp3 bbpq_p bbpq_n hold vcm ibias_tia1 vdd vss tia
xtiasi bbs0 bbs2 bbsi_p bbsi_n hold vcm ibias_tia2 vdd vss tia rf_length=5.74 cf_side=31 cin_side=100
xtiasq bbs1 bbs3 bbsq_p bbsq_n hold vcm ibias_tia3 vdd vss tia rf_length=5.74 cf_side=31 cin_side=100

xbias ibias_tia0 ibias_tia1 ibias_tia2 ibias_tia3 ibias_gm vcm vdd vss bias
.ends kemix
