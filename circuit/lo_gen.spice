* lo probe
.subckt lo_gen a b
R1 a b 2k
.ends
