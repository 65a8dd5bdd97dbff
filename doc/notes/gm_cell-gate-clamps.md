# Gm cell gate clamps

The Gm cell's two gates (gn and gp) are AC-coupled to the RF pin through 4 pF MIM
capacitors and biased through 1 Mohm, so nothing but the gate oxide limits how far they
move. In a charged-device discharge through the RF pin, the pad's ESD diodes hold the pin
within a few volts of the rails, but each gate follows the pin through its 4 pF (about
90% of the step, against about 0.5 pF of gate) and would put most of that step across
1.8 V oxide.

Each gate therefore has an off transistor to either rail: an nfet with gate, source and
body on vss, and a pfet with gate, source and body on vdd, both 10/0.5 um. When the gate
node goes more than a threshold below vss or above vdd, the matching device turns on as a
MOSFET with the node as its source, and its drain junction clamps as a diode before that.
The charge that the 4 pF passes is small (4 pF at 10 V is 40 pC), so the clamps only have
to carry it for the length of the edge, and the primary protection stays the pad's.

## Why not the kit's diodes

The first cut used the kit's pw2nd and pd2nw diodes (16 um2 each) on both gates. The
gm_trim deck's operating point then failed at ff (gmin stepping, source stepping and the
transient operating point all failed, run build/wB/gmtrim_ff), while the same deck
without the diodes solves in about a second. The MOS clamps solve as fast.

## Why 0.5 um long

With 10/0.15 um clamps, the off devices' leakage at ff and 85 C flows through the 1 Mohm
bias resistors and moved the gates: gmo in a hand copy of the gm_trim deck at ff sat 36 mV
below vcm with no threshold shift, and the servo trim hit its 25 uA end. At 0.5 um the
same copy read within 5 nA of trim and 0.01 mV of gmo of the unclamped cell. With the
clamps in the Gm cell, gm_trim reads 3.24, 5.25 and 1.05 mV at tt, ss and ff (row
gm_trim_offset, at most 10 mV), and gm_loop gives the servo at least 64.8 degrees of
phase margin and the cell 0.59 to 0.62 pF of input capacitance (schematic,
`signoff sim signoff/kemix.toml gm_trim --corner tt,ss,ff --out build/wB/final/gm_trim`
and the same for gm_loop).

## Cost and what is not verified

The four clamps add 22 fF to the Gm cell's input at ss (gm_loop's cin_pf, 0.615 pF against
0.593 pF with the clamps taken out of a hand copy of the deck). The S11 figures in the
note on S11 at ss include them. No charged-device discharge was simulated: the kit's MOS
models carry no snapback, so the clamps' share of the current is an estimate.
