# Sequencer: `force` is a reserved word

The sequencer's eight switch-select outputs were first declared as `force[7:0]`, as the
block table names them. Icarus stopped at the port list with a syntax error, because
`force` is a procedural keyword in Verilog and SystemVerilog.

Fix: the port is `force_sw[7:0]`. The analog side keeps the names force0 to force7,
and the co-simulation wrapper maps one onto the other.
