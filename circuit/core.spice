* core probe
.include lo_gen.spice
.subckt core a b vdd vss
X1 a b lo_gen
.ends
