* probe cell
.subckt tia inp inn outp outn hold vcm ibias vdd vss
R1 inp outp 1k
R2 inn outn 1k
.ends
