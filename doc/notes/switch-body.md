# Switch body

Each switch quad sits in its own p-well inside a deep n-well, and that p-well is now the
core's body port. The top level holds it at vcm through 100 kohm, with 5 pF of MIM to vss
on the body node. Before, the p-well was tapped to vss, so the deep n-well bought no
isolation, and the switches, whose source and drain sit at vcm (about 0.46 V), saw 0.46 V
of back bias. That raised their threshold, which costs most at ss, where the gate drive is
only 1.62 V.

| Port | Layout | Schematic |
|---|---|---|
| body | met1 label on the axis at the lower p-well tap strip, where the two quads' strips meet | last port before vdd in switch_quad and core |

## On-resistance

The switch_ron bench holds one switch's gate at vdd and its source, drain and body at
the bias block's vcm, and prints the resistance (schematic, build/wB/ron1 with the body at
vcm, and the same deck by hand with the body on vss):

| Corner | vcm (V) | Body at vss (ohm) | Body at vcm (ohm) |
|---|---|---|---|
| tt | 0.462 | 9.19 | 8.25 |
| ss | 0.460 | 12.92 | 10.46 |
| ff | 0.465 | 8.53 | 7.94 |

The test-mode derivation and the noise bench's fixed constants take 10 ohm. The row
switch_ron prints the figure at every corner and gates nothing, because the
specification bounds no on-resistance.

## What the body couples into

The LO edges reach the p-well through the switches' gate-to-body capacitance and the
wiring over the well (the extracted body net carries 224 fF, 5.7 fF of it from each LO
line). With the body tied straight to vcm, vcm in the receiver run at ss carried 9.3 mV
peak to peak, mostly at 4 fLO and 8 fLO (1.5 and 2.3 mV), and 0.65 mV at the 10 MHz IF,
where it had carried 0.01 mV with the body on vss (build/wB/rx_body_ss, and the same deck
with the core's body on vss). vcm is the reference of the four TIAs' common-mode loops
and of the Gm cell's servo, so the body now has its own node. With the 100 kohm and
5 pF filter, vcm carries 0.27 mV peak to peak at ss and 0.13 mV at ff
(build/wB/rx_d2_ss and rx_d2_ff). The receiver bench prints this as vcm_ripple_mv.

The p-well to deep n-well junction also ties the body to vdd. Magic does not extract it,
so no simulation here includes it. From the kit's junction model (0.39 fF/um2 at zero
bias) and the two wells' 1,100 um2, it is about 0.4 pF at 1.2 V of reverse bias. Against
the 5 pF on the body node, about 7% of any supply noise reaches the body, and the filter
keeps it off vcm.

## Turn-on level and the gap at ff

The body tie lowers each switch's turn-on level (vcm plus its threshold) to about 0.9 V
at tt, 1.0 V at ss and 0.8 V at ff. The phase slices were sized for a 10 ps gap between
one switch turning off and the next turning on at ff with the body on vss. Read on the
receiver's LO gates at 400 MHz (crosscheck's lo.dat in the README's run D, extracted core,
with the divider of the LO timing change), the gaps with the body on vcm are:

| Corner | Turn-on level (V) | Primary gaps (ps) | Secondary gaps (ps) |
|---|---|---|---|
| tt | 0.9 | 0.9 to 13.7 | 9.2 to 23.7 |
| ss | 1.0 | 49.8 to 65.4 | 64.2 to 80.6 |
| ff | 0.8 | -18.8 to -9.9 | -13.1 to -2.6 |
| ff | 0.9 | -12.1 to -3.1 | -6.4 to 3.9 |

A negative gap is an overlap, so at ff adjacent switches conduct together for up to 19 ps
of every quarter on the primary quad and 13 ps on the secondary one. With the earlier
divider (run C) the ff figures at 0.8 V were -16.0 to -13.6 ps and 0.5 to 3.6 ps, and ss
read 91.1 to 105.7 ps and 140.2 to 154.1 ps. The architecture notes give why the overlap
is kept.
