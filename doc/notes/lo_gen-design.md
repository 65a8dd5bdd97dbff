# LO generator and switch quads

The core holds the LO generator (lo_gen) and two identical switch quads. The 2x clock passes two buffer inverters and a NAND2 clock gate, and is then split into ck and ckb. ckb takes one inverter more than ck, and a cross-coupled inverter pair pulls the two crossings together. A static master-slave divide-by-2 follows. Each latch is a pair of clocked inverters with a weak cross-coupled keeper, so both outputs are driven and the state holds with the clock stopped. The slave outputs s and sb move on the rising clock edge and the master outputs m and mb on the falling edge, which gives four 50% signals a quarter LO period apart.

Each phase is a NAND3 of two of these signals and not-hold, a NAND2 that ORs in the phase's force line, and a two-inverter switch driver.

| Phase | Rising edge from | Falling edge from |
|---|---|---|
| lop0 (p0) | s | m |
| lop1 (p90) | mb | s |
| lop2 (p180) | sb | mb |
| lop3 (p270) | m | sb |

The secondary phases los0 to los3 use the same gates on copies of s, sb, m and mb delayed by four identical chains of eight inverters (2/4 um, about 28 ps a stage at tt). The rising edge of every phase goes through the NAND3 nfet stack and the falling edge through its parallel pfets, and the gates are sized so that the fall is quicker. Adjacent pulses therefore leave a small gap instead of overlapping.

With hold high the clock gate holds ck low and ckb high, so the master stays transparent, the slave holds, and every normal phase is low. A force line then turns on exactly its own switch (force0 to force3 for lop0 to lop3, force4 to force7 for los0 to los3). hold and every force line pass their own input inverter first.

Each switch is an nfet_01v8 of 125 um by 0.15 um with its body at vss (deep n-well once drawn), about 9.9 ohm at tt, 15 ohm at ss and 8.9 ohm at ff with a 0.5 V source and drain. With all four off, the quad loads its in node with about 0.34 pF.

## Ports

| Cell | Ports |
|---|---|
| core | clk hold force0 to force7 rf gmo bbp0 to bbp3 bbs0 to bbs3 vdd vss |
| lo_gen | clk hold force0 to force7 lop0 to lop3 los0 to los3 vdd vss |
| switch_quad | in lo0 to lo3 out0 to out3 vdd vss (vdd unused) |

In core the lo_gen instance is XLO, the primary quad XQP (in = rf) and the secondary quad XQS (in = gmo). The LO lines lop0 to lop3 and los0 to los3 are nets of core, and core carries the wire estimates as capacitors to vss.

## Starting the divider

A bench must start the divider so that lop0 follows the first rising clock edge. The clock must start low. For a core instance named Xdut:

```
.ic v(xdut.xlo.s)=0 v(xdut.xlo.sb)={vdd} v(xdut.xlo.m)={vdd} v(xdut.xlo.mb)=0
```

Above core, prefix the path with the instances that lead to it (for example v(xtop.xcore.xlo.s) for a core named xcore inside a kemix named xtop).

## Results

The figures are from the schematic, made by `signoff sim signoff/kemix.toml lo_offset --corner tt,ss,ff` and `lo_timing --corner tt,ss,ff --samples 0` (positions), and `lo_timing --corner tt --samples 20` (sigmas). The lo_offset bench runs at 300, 400 and 500 MHz and lo_timing at 400 MHz. Positions are the switch gate's rising vdd/2 crossing after the clock input's rising crossing, in degrees of a 400 MHz LO.

| Figure | tt | ss | ff |
|---|---|---|---|
| Secondary offset, 300 / 500 MHz (deg) | 23.8 / 39.7 | 34.0 / 56.8 | 19.1 / 31.8 |
| Largest overlap of adjacent primary phases (ps) | -33 | -72 | -20 |
| LO generator power at 400 MHz (mW) | 4.9 | 3.7 | 6.3 |
| p0 position (deg) | 65.3 | 93.2 | 52.8 |
| p90 after p0 (deg) | 90.7 | 91.2 | 90.0 |
| Switch gate rise / fall, 10 to 90% (ps) | 66 / 50 | 81 / 55 | 61 / 50 |

The offset limit of 15 to 75 degrees leaves at least 21% margin at both ends. The chain measures 1.43 times its tt delay at ss and 0.80 times at ff, so the whole 220 ps comes from plain inverters.

Over 20 mismatch samples at tt the eight positions have sigmas of 0.18 to 0.32 degree (1.3 to 2.2 ps), against 0.6666 degree.
