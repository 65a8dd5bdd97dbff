# LO generator and switch quads

The core holds the LO generator (lo_gen) and two identical switch quads. The 2x clock passes two buffer inverters and a NAND2 clock gate, whose enable comes from hold through a two-flip-flop synchronizer on a clock buffer of its own, and is then split into ck and ckb. ckb takes one inverter more than ck, and a cross-coupled inverter pair pulls the two crossings together. A static master-slave divide-by-2 follows. Each latch is a pair of clocked inverters with a keeper on each output that is clocked off while the latch is transparent, so both outputs are driven, no keeper fights a latch edge, and the state holds with the clock stopped. The slave outputs s and sb move on the rising clock edge and the master outputs m and mb on the falling edge, which gives four 50% signals a quarter LO period apart.

Each phase is a NAND3 of two of these signals and not-hold, a NAND2 that ORs in the phase's force line, and a two-inverter switch driver.

| Phase | Rising edge from | Falling edge from |
|---|---|---|
| lop0 (p0) | s | m |
| lop1 (p90) | mb | s |
| lop2 (p180) | sb | mb |
| lop3 (p270) | m | sb |

The secondary phases los0 to los3 use the same gates on copies of s, sb, m and mb delayed by four identical chains of eight inverters (5/10 um, about 30 ps a stage at tt with the drawn wiring). The rising edge of every phase goes through the NAND3 nfet stack and the falling edge through its parallel pfets, and the gates are sized so that the fall is quicker. Adjacent pulses therefore leave a small gap instead of overlapping.

With hold high the clock gate holds ck low and ckb high, so the master stays transparent, the slave holds, hold clears s and sets sb, and every normal phase is low. A force line then turns on exactly its own switch (force0 to force3 for lop0 to lop3, force4 to force7 for los0 to los3). hold and every force line pass their own input inverter first. hold's rise resets the synchronizer at once, and its fall opens the clock gate on a falling clock edge 1 to 2 clock periods later, half a period before the first clock pulse (the note on the divider's start from hold).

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
+ v(xdut.xlo.h1)={vdd} v(xdut.xlo.h2)=0 v(xdut.xlo.h3)={vdd} v(xdut.xlo.h4)=0
```

The second line sets the hold synchronizer's latches as hold low leaves them, so that the clock gate is open from the first edge. With hold tied low they have no reset, and the operating point may leave the gate shut.

Above core, prefix the path with the instances that lead to it (for example v(xtop.xcore.xlo.s) for a core named xcore inside a kemix named xtop).

The receiver decks start it from hold instead: hold high for at least 2 clock periods with the clock running, then low. lop3 is then high until the divider's first clock pulse, and lop0 follows.

## Benches

lo_timing and lo_offset drive the core from a 2x clock through 50 ohm with 50 ps edges, and load it as the receiver does. The bias cell supplies vcm and the Gm cell's current, and the Gm cell drives gmo from the RF node, which is tied to vcm through the top level's 200 kohm rbias and to a 50 ohm antenna through the board's DC block. Each baseband node carries a TIA's input shunt capacitor to vss (cap_mim_m3_1, 10.4 pF primary and 20 pF secondary) and 120 ohm, half of the TIA's Zbb, to its pair's midpoint. The midpoints reach vcm through 200 kohm only, as the TIAs' inputs do in the receiver. The LO generator draws its supply through its own probe, so lo_power_mw leaves out the bias and Gm cells. lo_start holds the same circuit and releases hold three times in one run (the note on the divider's start from hold).

A phase is placed by the centre of its pulse, the mean of its rising and falling vdd/2 crossings at the switch gate. The phase of a 25% pulse's fundamental and harmonics follows the centre, and the falling edge has its own delay and mismatch. Positions are taken against the clock input's rising crossing, in degrees of the LO. Both benches also print each pulse's width between its two crossings and the least gap from a falling crossing to the next phase's rising crossing in the same set (negative for an overlap). A measure that fails voids the run, because every measure feeds a figure.

## Results

The figures are from the schematic with the earlier delay chains of eight 2/4 um stages, made by `signoff sim signoff/kemix.toml lo_offset --corner tt,ss,ff --out build/lo/offset3` at 300, 400 and 500 MHz. Positions and widths are at 400 MHz. The mismatch runs and the crossed corners below used the same chains.

| Figure | tt | ss | ff |
|---|---|---|---|
| Secondary offset, 300 / 500 MHz (deg) | 23.1 / 38.6 | 32.8 / 54.7 | 18.5 / 30.9 |
| p0 centre after the clock input (deg) | 108.4 | 133.7 | 96.5 |
| p90 centre after p0 centre (deg) | 89.76 | 89.79 | 89.69 |
| Width of p0 / p90 (deg) | 86.0 / 84.1 | 80.8 / 78.0 | 87.2 / 86.7 |
| Width of s0 / s90 (deg) | 84.2 / 82.3 | 77.4 / 74.7 | 85.9 / 85.4 |
| Least gap, primary / secondary (ps) | 32.2 / 44.8 | 71.6 / 95.2 | 18.9 / 28.0 |
| LO generator power at 400 MHz (mW) | 4.9 | 3.7 | 6.4 |

The offset limit of 15 to 75 degrees leaves at least 23% margin at the locked corners. The crossed corners leave less at the low end, 16.96 degrees at ff with 1.98 V and -40 C (see the crossed corner notes). The even phases (p0, p180) are about 2 degrees wider than the odd ones at tt and 3 degrees at ss. p0 and p180 rise from the slave outputs and fall from the master's, and p90 and p270 the other way round, so the two latches' unequal delays show up as this width difference. The centres stay within 0.31 degree of quadrature, but the fundamental of the I pair's pulses comes out about 2% (tt) to 3% (ss) stronger than the Q pair's. From that alone the image rejection would be about 41 dB at tt and 37 dB at ss, an estimate from the widths that the receiver bench has not been checked against. The switch gate edges (66 / 50 ps rise and fall at tt, 81 / 55 ps at ss, 10 to 90%) were measured with the earlier bench, which held the switch terminals at an ideal 0.5 V, and have not been rerun with the new loads.

With the six stages of 2.5/5 um of the earlier drawn core, the schematic alone gave offsets of 16.92 to 28.23 degrees at tt, 23.97 to 40.02 at ss and 13.50 to 22.53 at ff (the same command, run on a copy of the project, its run folder copied to build/lo/offset6). It missed 15 degrees at ff and 300 MHz, because the schematic carries no wiring on the stage nodes, which on that drawn core added about half of the chain's delay. The eight stages of 5/10 um that the core now uses are described in the note on LO timing at 500 MHz.

Over 20 mismatch samples at tt (`signoff sim signoff/kemix.toml lo_timing --corner tt --samples 20 --out build/lo/timing20`) the centres have sigmas of 0.11 to 0.16 degree for the primary phases and 0.16 to 0.21 degree for the secondary ones, against 0.6666 degree. The widths spread more, 0.25 to 0.31 degree (primary) and 0.38 to 0.49 degree (secondary), because the rising and falling edges of a pulse pass different gates and devices.

## Mismatch over 200 samples

`make lo-mismatch` runs lo_timing at tt with 200 fixed-seed mismatch samples and is not part of CI. It was run once on the schematic, into build/lo/mismatch200 (`make lo-mismatch SIM="signoff sim signoff/kemix.toml -j 2 --out build/lo/mismatch200"`, 68 minutes on two cores). signoff gives the sigmas of the centres. The width sigmas were taken from the same 200 run logs with the same sample sigma, which reproduces signoff's centre figures to four digits.

| Phase | Centre sigma (deg) | Width sigma (deg) | Mean width (deg) |
|---|---|---|---|
| p0 | 0.151 | 0.302 | 86.00 |
| p90 | 0.145 | 0.294 | 84.13 |
| p180 | 0.138 | 0.297 | 85.99 |
| p270 | 0.144 | 0.315 | 84.13 |
| s0 | 0.179 | 0.395 | 84.20 |
| s90 | 0.223 | 0.410 | 82.34 |
| s180 | 0.170 | 0.410 | 84.24 |
| s270 | 0.202 | 0.428 | 82.32 |

Every centre stays below a third of the 0.6666 degree limit, and the largest, s90 at 0.223 degree (1.55 ps at 400 MHz), is within the 3.4 ps design target of the LO timing plan. The least gap between adjacent pulses over all 200 samples is 4.0 degrees (28 ps), so no sample overlaps.

## Delay chain fault

The planted fault keeps only XDS1 of the four two-stage sections of the chain on s, in the schematic and the layout, so sd arrives six inverter delays early. los0 rises from sd and los1 falls from it, so each of their centres moves by half of those six stages' delay. On the drawn core (`signoff run signoff/core.toml --only faults`) los0 reads 13.64 degrees at ff and 300 MHz against 15, where the clean core reads 21.29, and at ss and 500 MHz los1 no longer rises within the measured period, so that run gives no value.

An earlier fault on the six-stage chain took two sections out and left two stages. On the schematic it read los0 and los1 below 15 degrees at tt and 300 MHz (11.77) and at ff and 300 and 400 MHz (9.38 and 12.51), and made los0 overlap los3 by 41 to 50 ps at every corner.
