* probe
.subckt gm_cell a b vdd vss
R1 a b 1k
.ends
