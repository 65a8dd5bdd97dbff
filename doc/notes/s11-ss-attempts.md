# S11 at ss: attempts

The specification bounds S11 at 410 MHz at -9 dB at every corner, with the core extracted.
At ss (1.62 V, -40 C, resistors and capacitors high) the receiver read -8.99 dB on the
drawn core, 0.006 dB short, while the same design read -10.48 dB on the schematic. With
vcm lowered to 0.46 V (attempt 9) it reads -9.36 dB on the drawn core. Every attempt below
names its run. The tt and ff corners keep more than 3.7 dB of margin in
every one of them.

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

## Why ss is short

Three things move together at ss. The primary Zbb rises with res_high_po (275 ohm against
223 ohm at tt), which raises the real part of the input. The switches see the least gate
drive (a switch conducts only once its gate passes about 85% of the 1.62 V supply), so
even the resized pulses conduct for only about 68 degrees of each 90 degree quarter, and
while no switch conducts the antenna sees the RF node's capacitance alone. The drawn core
then adds its wiring: 116 fF on the RF node and 58 fF on each LO line, whose last driver
is now large. The extraction costs about 1.5 dB at ss against the schematic, and under
0.5 dB at tt and ff.

## The fix

The switches' gate drive at ss was the lever that needed no layout change. vcm, which
sets the RF node and every switch's source, came out at 0.503 V at ss, so a switch saw
only 1.117 V of gate drive at 1.62 V. With the bias block's divider to ground at 24 kohm
instead of 30, vcm sits at 0.460 to 0.465 V at ss, tt and ff, the drive at ss is 1.16 V,
and S11 at ss reads -9.36 dB on the drawn core (attempt 9). The gain rose by 0.2 dB at
ss and stayed within 0.12 dB at tt and ff. The architecture notes ("vcm at 0.46 V") give
the headroom it leaves the TIAs and the Gm cell. The rest of this note is the record
before the change.

## Other levers, not used

Before the vcm change the next steps, in the order we expected them to pay, were a
shorter RF bar in the layout (the in-bar of each quad runs across all four switches to
the axis), a primary feedback resistor a few percent lower (Zbb at ss falls with it, but
fast transistors at 1.98 V and -40 C then put Zbb under the plan's 170 ohm), and a
gate drive above the supply at ss, which the plan rules out today.

## Above 400 MHz at ss

The specification judges S11 with a 400 MHz LO. The LO sweep of the whole receiver on the
drawn core (`make sweep`, bench/sweep.toml, build/sheet/sweep) reads S11 at ss of -9.91,
-9.65, -9.36, -8.99 and -8.65 dB at 300, 350, 400, 450 and 500 MHz, and image rejection
falls to 23.6 dB at ss and 500 MHz. tt and ff stay below -12.4 dB over the band. The
sweep's S11 row is the project's own, outside CI, and it misses at ss above 450 MHz; it is
not worked on yet. The cause is the same as at 400 MHz: the switches' on-resistance at
ss with 1.62 V of supply, and the RF node's capacitance, which weighs more as the LO rises.
