# LO pulse width at the switch threshold

A mixer switch conducts only once its gate is above vcm plus its threshold. For the 125 um switch at vcm = 0.5 V, the model gives 1.37 V at ss (85% of 1.62 V), 1.31 V at tt, 1.26 V at ff and 1.36 V at ff and -40 C. At these levels the switch is near 200 to 500 ohm, and it is at 50 ohm about 0.07 V higher. The sizing runs used a copy of the lo_offset bench (build/pulse/lo_offset.sp) that also prints the width and the least gap of the primary pulses at this level (von). The project's lo_offset bench prints them at vdd/2 only, because the switch's threshold cannot be probed by device name on the extracted core.

With the old phase slice, the pulses were sized to fall faster than they rise, so the gap at vdd/2 was positive at every corner. At ss that cost twice. The gap grows with the delay, and a gate that must climb to 85% of the supply before its switch conducts loses the slow top of every rising edge. On the schematic with the wire loads of the extracted core, only 58.7 degrees of each 90 degree quarter conducted at ss, with 168 ps between one switch turning off and the next turning on. Meanwhile the antenna sees only the RF node's capacitance, and S11 at ss read -8.19 dB on that schematic and -7.52 dB on the extracted core.

## Sizing

Because von sits well above vdd/2, adjacent pulses may overlap at vdd/2 while their switches never conduct together. We made the rising edge fast and the rise path shorter, and set the balance so that at ff the gap at von is 10 ps. That leaves about two sigma of the adjacent-phase mismatch (3.4 ps for each phase). The ff corner at 85 C sets the limit, not ff at -40 C, because von is lowest there.

| Device | Before (n/p, um) | After (n/p, um) | Reason |
|---|---|---|---|
| XAND (NAND3) | 4/5 | 5/5 | The wider nfet stack shortens the rise path, and in the sweeps it gained more at ss than at ff. |
| XOR (NAND2) | 4/4 | 4/4 | Unchanged. It is the trim that sets the ff gap (4.6 um gave 1 ps at ff). |
| XDRA | 3.5/12 | 4/14 | Drives the larger last stage. |
| XDRB | 15/40 | 18/120 | The wide pfet brings the gate up to von quickly, which helps ss most because von is highest there. |
| XST | new | 1/- | Divider start (see below). |
| XSTD | new | 1/- | Always-off dummy that gives sb the load of XST. |

The four primary and four secondary slices stay identical. The NAND3 grows to 15 um of stack area, which helps the phase mismatch.

## Divider start

While hold is high, the clock gate holds ck low, so the slave latch is opaque and the master follows it. A 1 um nfet (XST) on s, gated by hold, overpowers the 0.7 um keeper and clears s. The master then sets m high, which gives the state that the benches used to force with .ic (s low, m high). Because the net names inside the core differ between the schematic and the flat extracted netlist, the whole-receiver benches now start by holding hold high for 3 ns instead of using .ic.

Every phase is gated by holdb. The pending phase at the release is lop3 (m and sb high), so lop3 gives one partial pulse. It runs from hold falling until the first ck edge, which is 0.2 to 0.85 ns in the lo_offset runs. After that pulse the order is fixed: lop0, lop1, lop2, lop3. Depending on where hold falls within the clock period, the first lop0 can also be shortened (226 ps instead of 500 ps at ff and 500 MHz). The pulse widths and gaps are measured from the third LO period after the release.

## Results

Every figure below comes from the schematic with the extracted core's wire capacitance added as lumped capacitors (LO lines 32 fF, rf and gmo 116 fF, baseband nodes 30 fF, latch outputs 31 to 40 fF, phase-slice nodes 5 to 9 fF). On the extracted core, this stand-in reads S11 0.67 dB better than the layout at ss with the old slice (-8.19 dB against -7.52 dB).

LO pulses at 400 MHz. The runs before are build/pulse/sw/base/CORNER (the swept deck at the old sizes). The runs after are build/pulse/off_CORNER_M, and build/pulse/sw/M/fc for ff at -40 C.

| Corner | Width at vdd/2 (deg) | Gap at vdd/2 (ps) | Width at von (deg) | Gap at von (ps) | LO power (mW) |
|---|---|---|---|---|---|
| ss, before | 68.1 | 103 | 58.7 | 168 | 4.47 |
| ss, after | 76.8 | 44 | 68.4 | 102 | 5.68 |
| tt, before | 79.9 | 41 | 75.4 | 72 | 5.81 |
| tt, after | 86.2 | -2.7 | 81.8 | 28 | 7.45 |
| ff, before | 84.0 | 25 | 81.6 | 42 | 7.55 |
| ff, after | 88.7 | -7.0 | 86.2 | 10 | 10.18 |
| ff at -40 C, before | 80.6 | 36 | 77.8 | 55 | 7.04 |
| ff at -40 C, after | 85.8 | 0.2 | 83.0 | 19 | 9.08 |

At ss the 20 to 80% rise at the switch gate is now 43 ps (57 ps before), and the fall is 48 ps (40 ps before). The secondary offset is unchanged within 1 degree.

Whole receiver (gain and image rejection are the worst of the outputs, and power is the whole supply):

| Corner | S11 (dB) | Gain (dB) | Image rejection (dB) | Power (mW) | Run |
|---|---|---|---|---|---|
| ss, before | -8.19 | 27.17 | 28.79 | 17.7 | build/pulse/rx_base_ss |
| ss, after | -9.50 | 27.84 | 28.04 | 18.9 | build/pulse/rx_ss_M |
| tt, after | -11.67 | 28.76 | 30.94 | 29.7 | build/pulse/rx_tt_M |
| ff, after | -11.32 | 27.86 | 36.68 | 45.6 | build/pulse/rx_ff_M |

S11 at ss meets the specification's -9 dB on the stand-in. It misses our -10 dB design target, and with the 0.67 dB the layout lost before, it may land near -8.8 dB on the drawn core. That is a projection, and the drawn core with this slice has not been run.

## Attempts

The sizes were swept on the stand-in at ff and -40 C first, and then at ss. The numbers are the gap and width at von at 400 MHz. The columns list NAND3 n/p, NAND2 n/p, XDRA n/p and XDRB n/p in um.

| Sizes | ff -40 C gap (ps) | ss gap (ps) | ss width (deg) | Outcome |
|---|---|---|---|---|
| 4/5 4/4 3.5/12 15/40 | 55 | 168 | 58.7 | old slice |
| 4/5 4/6 6/12 15/56 | -3 | 65 | 73.6 | overlaps at ff |
| 4/5 4/4 4.5/12 15/80 | 16 | 105 | 67.9 | a wider last pfet alone buys little |
| 6/5 4/4 4.5/12 15/80 | -11 | 61 | 74.4 | the wider NAND3 stack gains more at ss than at ff |
| 6/5 4/5 5.5/14 18/120 | -30 | 19 | 80.5 | overlaps at ff |
| 5/5 4/4.6 4/14 18/120 | 11 | 85 | 70.8 | S11 at ss -9.78 dB, but the gap at ff (85 C) was only 1 ps |
| 5/5 4/5 4/14 18/120 | 7 | - | - | S11 at ss -9.93 dB, not run at ff (85 C), where about 4 ps less gap than the row above puts it below zero |
| 5/5 4/4.6 5/18 24/180 | 11 | 89 | 70.2 | a 180 um last pfet gains nothing more and costs 1.7 mW |
| 5/5 4/4 4/14 18/120 | 19 | 102 | 68.4 | chosen, 10 ps at ff (85 C) |

The -10 dB target at ss would need the gap at von at ss cut to well under 85 ps. With this slice, every change that does so makes adjacent switches overlap at ff, because von falls from 85% of the supply at ss to 63% at ff. Closing the rest needs something other than edge timing, such as a gate drive above the supply at ss or a switch with a lower threshold.
