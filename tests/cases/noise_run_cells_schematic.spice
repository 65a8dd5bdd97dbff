* The cells of bench noise
* core
.subckt core rf vdd vss
* lo_gen
.ends
* gm_cell
.subckt gm_cell in out vdd vss
.ends
* tia
.subckt tia inp inn outp outn vdd vss
.ends
* bias
.subckt bias vcm vdd vss
.ends
