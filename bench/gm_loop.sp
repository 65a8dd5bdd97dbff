gm_loop: Gm cell servo loop gain, transconductance and operating point
.include circuit/gm_cell.spice

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Iib vdd ibias 20u
Vcm vcm 0 0.5

* RF port through the board's DC block, with the top level's rbias
Vsrc src 0 dc 0 ac 0
Rsrc src blk 50
Cblk blk rf 100n
XRB rf vcm 0 sky130_fd_pr__res_high_po w=0.69 l=42
Vprobe rf in 0

XDUT in out sense vcm ibias vdd 0 gm_cell

* gmo loads: switch capacitance, TIA input resistance to vcm
Cload out 0 1p
Rload out vcm 800
Rshort out hold 1e12
Cshort hold vcm 1

* loop break at sense
Lbreak out sense 1e9
Cbreak sense inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
save out sense in i(vprobe) i(vdd)
