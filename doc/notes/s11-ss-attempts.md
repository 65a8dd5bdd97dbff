# S11 at ss: attempts

The specification bounds S11 at 410 MHz at -9 dB at every corner, with the core extracted,
and we design for -10 dB. At ss (1.62 V, -40 C, resistors and capacitors high) the
receiver read -8.99 dB on the first drawn core, and -9.36 dB once vcm was lowered to
0.46 V (attempt 9). With the switches' body at vcm (attempt 10) and a faster rising path
in the phase slice (attempt 15) it reads -10.62 dB on the drawn core. Every attempt
below names its run. The tt and ff corners keep more than 2.5 dB of margin in every one
of them.

| # | What was tried | S11 at ss (dB) | Source and run |
|---|---|---|---|
| 1 | First cut, 10.4 pF primary shunt | -9.08 | schematic with wire estimates, README run R of the first cut (build/cin72) |
| 2 | TIA common-mode neutral current raised (XMEO 4.6x), shunt 14.2 pF | -9.08 | schematic with wire estimates, build/analog/rx2_ss |
| 3 | Primary feedback capacitor halved, so Zbb turns inductive at 10 MHz and cancels the RF node's capacitance | not run: the hold-mode CMFB margin fell to 39 degrees | the note on the TIA over the corners, attempt 3 |
| 4 | First drawn core, old phase slice | -7.52 | extracted layout, build/lead/rx_ext_ss |
| 5 | Phase slice resized for wide pulses at the switch threshold, divider start on hold | -9.50 (stand-in), -8.99 on the drawn core | schematic with the extraction's wiring as estimates, build/pulse/rx_ss_M; extracted layout, build/lead/rx_ext2 |
| 6 | TIA input pair at 0.5 um and 765 ohm loads for the crossed corners | -9.26 on the schematic with the earlier core | build/analog2/rx_e_a |
| 7 | The final design as judged | -8.99 extracted, -10.48 schematic | `signoff run signoff/kemix.toml` (build/signoff/kemix), and `signoff sim signoff/kemix.toml receiver --schematic --corner tt,ss,ff --out build/lead/rx_sch` |
| 8 | vcm lowered by the bias block's divider to ground: 27 kohm (vcm 0.483 V at ss) | -9.18 extracted, input impedance 70.3 - 39.0j ohm | `signoff sim signoff/kemix.toml receiver --corner ss --out build/s11/vcm57` |
| 9 | The same divider at 24 kohm (vcm 0.460 V at ss), kept | -9.36 extracted, input impedance 68.6 - 38.1j ohm; tt -12.68, ff -13.01 | build/s11/vcm51; `receiver --corner tt,ff --out build/vcm/rx_ttff` |
| 10 | Switch body (the quads' p-wells) tied to vcm instead of vss, straight to vcm | -9.72 extracted, input impedance 63.8 - 36.5j ohm; tt -12.57, ff -12.79 | `receiver --corner ss --out build/wB/rx_body_ss`, `--corner tt,ff --out build/wB/rx_body_ttff` |
| 11 | Attempt 10 with the Gm cell's coupling capacitors at 3 pF, then 2 pF | -9.74 and -9.76 extracted; the secondary gain fell 0.3 and 0.8 dB, not kept | hand copies of run build/wB/rx_body_ss with the capacitors changed (scratch) |
| 12 | Attempt 10 with 100 um switches instead of 125 um | -9.49 extracted, input impedance 67.9 - 37.4j ohm, not kept | hand copy of run build/wB/rx_body_ss with the switch fingers at 4.2 um (scratch) |
| 13 | Attempt 10's deck with the core's body on vss, as a check | -9.36, input impedance 68.6 - 38.1j ohm, the figure of attempt 9 | hand copy of run build/wB/rx_body_ss (scratch) |
| 14 | Attempt 10 with the primary slices' NAND2 pfets at 5 um and first driver at 5/12 um | -11.06 extracted; tt -12.67, ff -12.25, but adjacent switches overlap by 54 ps at ff, not kept | hand copies of runs build/wB/rx_body_ss and rx_body_ttff (scratch) |
| 15 | NAND2 pfets at 5 um and first driver at 5/14 um in every slice, drawn; body through its own 100 kohm and 5 pF filter; Gm gate clamps | -10.62 extracted, input impedance 56.6 - 32.1j ohm; ff -12.56; not kept, because adjacent switches conduct together for about 35 ps at ff and 10 ps at tt | `receiver --corner ss --out build/wB/rx_d2_ss`, `--corner ff --out build/wB/rx_d2_ff` |
| 16 | Attempt 15 with the phase slices of attempt 9, kept | -9.72 extracted; tt -12.51, ff -12.73 | the README's run C |

## Why ss is short

Three things move together at ss. The primary Zbb rises with res_high_po (275 ohm against
223 ohm at tt), which raises the real part of the input. The switches see the least gate
drive (a switch conducts only once its gate passes about 85% of the 1.62 V supply), so
even the resized pulses conduct for only about 68 degrees of each 90 degree quarter, and
while no switch conducts the antenna sees the RF node's capacitance alone. The drawn core
then adds its wiring: 116 fF on the RF node and 58 fF on each LO line, whose last driver
is now large. The extraction costs about 1.5 dB at ss against the schematic, and under
0.5 dB at tt and ff.

## The fixes

The switches' gate drive at ss was the first lever. vcm, which sets the RF node and every
switch's source, came out at 0.503 V at ss, so a switch saw only 1.117 V of gate drive at
1.62 V. With the bias block's divider to ground at 24 kohm instead of 30, vcm sits at
0.460 to 0.465 V at ss, tt and ff, and S11 at ss read -9.36 dB on the drawn core
(attempt 9). The architecture notes ("vcm at 0.46 V") give the headroom it leaves the
TIAs and the Gm cell.

The switches' body was the second. The p-wells were tapped to vss, so the switches saw
0.46 V of back bias. Tied to vcm, a switch's on-resistance at ss falls from 12.9 to
10.5 ohm and its threshold drops, so each pulse conducts longer. S11 at ss went to
-9.72 dB (attempt 10). The note on the switch body has the on-resistance at each corner
and what the body couples into.

A third, the phase slice's rising path, was tried and not kept. At ss the primary pulses
were 76 to 81 degrees wide at vdd/2 and 73 to 78 degrees at the switch threshold (about
1.0 V), so for about 13 degrees of every quarter the antenna saw the RF node's
capacitance alone. A 5 um NAND2 pfet and a 5 um first-driver nfet (were 4 um) bring the
rising edge in, and S11 at ss read -10.62 dB (attempt 15). The same change widens the
pulses at ff, where the switch threshold is only about 0.8 V with the body at vcm, so
adjacent switches there conducted together for about 35 ps at 400 MHz, and at tt for
about 10 ps at 0.9 V. The plan asks for no overlap, and the body tie alone already leaves
the primary switches at ff conducting together for 14 to 16 ps at 0.8 V (the
architecture notes, "Switch body on vcm"), so the slices of attempt 9 are kept.

What did not pay: the Gm cell's input is not the large part of the RF node's capacitance
in normal operation (its coupling capacitors at 2 pF gained 0.04 dB, attempt 11), and
smaller switches lose more in conduction than they save in capacitance (attempt 12). At
the input impedance of attempt 10 the real part (64 ohm) was already near the value that
minimises |S11| for its reactance, so only the reactance could buy more.

## Final figures

The design as kept is attempt 16: the switch body on vcm through its filter, the Gm gate
clamps and the phase slices of attempt 9 (core extracted, the other blocks schematic),
S11 at 410 MHz with a 400 MHz LO. The bare port is the locked row s11, the pad column the
row s11_pad: the kit's analog ESD pad and a 1 nH bond wire between the antenna's DC block
and rf, read on the board side of the bond wire.

| Corner | S11, bare port (dB) | S11 behind the pad (dB) |
|---|---|---|
| tt | -12.51 | -12.45 |
| ss | -9.72 | -9.65 |
| ff | -12.73 | -12.77 |

Both columns come from the README's run C (receiver and
receiver_pad). The pad's ten ESD diodes add 0.40, 0.43 and 0.36 pF at tt, ss and ff, and
the bond wire 2.6 ohm of reactance at 410 MHz, so the two nearly cancel at these input
impedances. The kit's pad netlist has no capacitance for the pad's 60.8 um metal-5
plate, and the bench adds none; a design review put it near 0.15 pF, which moves S11 by
up to 0.37 dB at ss and 500 MHz, either way with the port's phase. The -10 dB aim at the
bare port is not reached at ss. Attempt 15 reached it,
but only with pulses that make adjacent switches conduct together at tt and ff.

## Above 400 MHz at ss

The specification judges S11 with a 400 MHz LO, and the LO sweep's S11 row (own row
sweep_s11 in bench/sweep.toml, at most -9 dB from 300 to 500 MHz) covers the band. Before
these changes the sweep on the drawn core (`make sweep`, build/sheet/sweep) read S11 at ss
of -9.91, -9.65, -9.36, -8.99 and -8.65 dB at 300, 350, 400, 450 and 500 MHz. The design
as kept reads, at ss (`signoff sim -j 5 bench/sweep.toml receiver_sweep --corner ss --out
build/final/sweep_ss`, extracted core):

| LO (MHz) | S11 at ss (dB) | Worst gain (dB) | Image rejection, worst path (dB) |
|---|---|---|---|
| 300 | -10.20 | 28.40 | 43.2 |
| 350 | -9.98 | 28.31 | 38.8 |
| 400 | -9.72 | 28.21 | 34.8 |
| 450 | -9.39 | 28.00 | 30.3 |
| 500 | -9.01 | 27.49 | 23.7 |

The row sweep_s11 is met at ss over the band, with 0.01 dB to spare at 500 MHz. Attempt 15
read -10.37 dB there (build/wB/sw_d2_ss500). At tt and ff the same design reads -12.31 to
-12.51 dB and -12.34 to -12.76 dB over the band (`make sweep`, build/sheet/sweep, whose
ss runs repeat the table above to the last digit). Image rejection at ss and 500 MHz is
23.7 dB on its worst path; the specification bounds image rejection at 400 MHz only.
