# Blocker linearity of the baseband

The receiver keeps the TIAs of the first design (a 14.2 pF shunt at each primary input,
20 pF at each secondary one), so the stretch row oob_iip3 stays unmet on the primary path
(0.80 dBm against +5 dBm at tt in the README's run C, 9.73 dBm on the secondary path). The stacked shunts described below met it on both paths
(+6.97 and +13.82 dBm) but were not kept. Run with the switch body on vcm, they took S11
at ss from -9.72 to -9.55 dB at the bare port and the LO sweep's S11 at ss and 500 MHz
from -9.01 to -8.86 dB, against -9 dB. The model then also read their secondary pairs
0.5 dB under the transistors (model_agreement 0.53 dB at tt), but that was before the
model's TIA inputs carried their conductance, and the stacked shunts were not run again
with it. The iip3 bench keeps the
blocker swing at the TIA inputs as a printed figure. Those runs were made on scratch
copies of the project at the integration of the two changes and are not kept; the
figures of the design as kept are in the README.

The iip3 bench puts two -20 dBm blockers at 490 and 570 MHz on the antenna with a 400 MHz
LO, so they reach the baseband 90 and 170 MHz from the LO, and their third-order product
lands on the wanted side at 10 MHz. Neither TIA has loop gain left at those offsets, so
the baseband nodes are held only by the capacitance on them. On the first design each
primary input had the 14.2 pF shunt, 125 ohm at 90 MHz, and the secondary inputs had
20 pF. The blockers then swung each TIA's inputs by 119 mV (primary) and 140 mV
(secondary) peak to peak, differential, and the out-of-band IIP3 read 0.97 dBm on the
primary path and 8.27 dBm on the secondary, against the +5 dBm aim at tt.

## What sets it

Ideal capacitors across each pair of TIA inputs showed that the product falls with the
baseband swing on both paths. With 10, 25 and 60 pF across the primary inputs
the primary IIP3 read 8.5, 13.3 and 16.5 dBm. A 20 pF capacitor across the secondary
inputs took the secondary path from 8.3 to 18.2 dBm, although its product comes out of
the Gm cell: the primary baseband capacitance also holds the RF node down at the
blocker offsets, and the Gm cell's own product falls with it.

The same capacitance costs S11 at ss, which had a 0.36 dB margin. A capacitor
across the inputs acts on the differential signal only. It made the input more
capacitive and lowered its real part below the best value for the -38 ohm reactance at
ss (about 64 ohm), and S11 at ss fell by 0.2 to 0.5 dB for 5 to 10 pF. More
capacitance from each input to ground, and a larger feedback capacitor, did not cost
S11 at ss (see the table). We take this to be the common-mode baseband voltage at the LO
harmonics, which a capacitor across the inputs leaves free, but that was not checked
on its own.

## The design

Each TIA's input shunt is now a metal-4 MIM stacked on a metal-3 MIM, twice the
capacitance on the same footprint as before: 28.4 pF a side on the primary (cin_side 84)
and 40.2 pF on the secondary (cin_side 100). The primary feedback capacitor grew from
1.6 to 1.8 pF (cf_side 30). The shunt is still opened in hold, so the hold-mode
common-mode loop and the primary test-mode readings see the TIA as before.

The primary shunt and its 217 ohm input resistance put a pole near 26 MHz, which rolls
the 10 MHz gain off by 1.7 dB at tt and by more at ss, where R and C are both high. The
secondary feedback capacitor is 7.3 pF (cf_side 60) so that its pole falls by the same
amount and follows the same resistor and capacitor corners (the note on the test-mode
ratio has the figures).

| Figure (extracted core, schematic TIAs) | Before | Now | Run |
|---|---|---|---|
| oob_iip3, primary / secondary (dBm, tt) | 0.97 / 8.27 | 6.97 / 13.82 | build/wA/iip3_base, build/wA/final_iip3 |
| blocker swing at the primary / secondary TIA inputs, differential (mV peak to peak, tt) | 119 / 140 | 71 / 56 | the same |
| S11 at tt / ss / ff (dB) | -12.68 / -9.36 / -13.01 | -11.96 / -9.40 / -12.70 | build/wA/rx_base (tt, ss) and the README's run N (ff), build/wA/final_receiver |
| least conversion gain at tt / ss / ff (dB) | 29.30 / 27.96 / 29.11 | 28.38 / 27.46 / 28.39 | the same |

The blocker swing is the peak to peak of the two blocker tones alone (twice the sum of
their amplitudes at 90 and 170 MHz). The raw peak to peak also holds the LO ripple,
95 mV on the primary and 83 mV on the secondary now.

## Attempts

Every run below is at tt unless named, on the drawn core (extracted, capacitance only)
with the TIA, Gm cell and bias schematics. The hand decks were made from the bench decks
of build/wA/iip3_base and build/wA/rx_base with the TIA changed, and run by ngspice
directly in /tmp/wA/var.

| # | What was tried | IIP3 primary / secondary (dBm) | S11 at ss (dB) | Run |
|---|---|---|---|---|
| 0 | Design as found | 0.97 / 8.27 | -9.36 | `signoff sim signoff/kemix.toml iip3 --corner tt --out build/wA/iip3_base`, `receiver --corner tt,ss -j 2 --out build/wA/rx_base` |
| 1 | Ideal 10 pF across each primary pair | 8.53 / 8.01 | | hand deck cd10 |
| 2 | Ideal 25 pF across each primary pair | 13.33 / 8.63 | | hand deck cd25 |
| 3 | Ideal 60 pF across each primary pair | 16.54 / 8.72 | | hand deck cd60 |
| 4 | Ideal 12 pF across each primary pair, 20 pF across each secondary pair | 9.63 / 18.19 | | hand deck cd12s20 |
| 5 | Ideal 6 and 10 pF across each primary pair, 20 pF across the secondary | | -9.10, -8.90 | hand decks rx_ss_cd6, rx_ss_cd10 |
| 6 | Stacked MIM across the inputs, 4.7 pF primary and 20.2 pF secondary | 5.18 / 11.17 | -9.14 (tt -11.80) | hand decks iip3_c1, rx_ss_c1, rx_tt_c1 |
| 7 | As 6 with the primary feedback split into a same-side and a cross-coupled capacitor (0.4 pF differential, 1.6 pF common mode), 6.4 pF across the inputs | | -8.38 to -8.63 | hand decks rx_ss_A, rx_ss_B, rx_ss_C |
| 8 | As 6 with 1.95 pF primary feedback | | -9.29 | hand deck rx_ss_E |
| 9 | As 6 with no secondary capacitor | | -9.11 | hand deck rx_ss_G |
| 10 | As 6 with the primary shunt cut to 9.9 pF | | -9.06 | hand deck rx_ss_H |
| 11 | No capacitor across the inputs, 23.4 pF primary shunt, 40.2 pF secondary shunt | 5.25 / 11.04 | -9.34 | hand decks iip3_I, rx_ss_I |
| 12 | As 11 with a 20.2 pF primary shunt and 1.8 pF feedback | | -9.48 | hand deck rx_ss_J |
| 13 | Stacked shunts, 24.5 pF primary with 1.7 pF feedback | | -9.35 | hand deck rx_ss_P1 |
| 14 | Stacked shunts, 28.4 pF primary with 1.8 pF feedback, kept | 6.97 / 16.87 | -9.37 | hand decks iip3_P2, rx_ss_P2 |

The cross-coupled feedback of attempt 7 lowered the differential feedback capacitance
while the hold-mode common-mode loop kept all of it (its margin stayed at 55 degrees).
It raised the primary Zbb at 10 MHz by up to a quarter at ss through a peak near the IF,
and S11 at ss fell by up to 1 dB, so it was dropped.

## TIA figures

tia_loop now also prints the differential loop's margin in hold with both inputs open
(the third and sixth pm_deg), where the shunt is out. Schematic, bias block at each
corner, `signoff sim signoff/kemix.toml tia_loop --corner tt,ss,ff -j 2 --out
build/wA/final_tia_loop`.

| Figure | tt | ss | ff |
|---|---|---|---|
| tia_stability, least (deg) | 53.4 | 58.3 | 50.5 |
| of which primary normal / primary in hold (deg) | 88.8 / 67.0 | 89.7 / 69.4 | 89.0 / 66.7 |
| of which secondary normal / secondary in hold (deg) | 86.4 / 53.4 | 87.8 / 58.3 | 86.5 / 50.5 |
| cmfb_stability, least (deg) | 56.2 | 56.8 | 55.5 |
| primary Zbb at 10 MHz (ohm, deg) | 205, -20.8 | 238, -28.3 | 183, -16.6 |
| secondary Zbb at 10 MHz (ohm, deg) | 86, -15.5 | 102, -20.1 | 77, -13.0 |
| Zt(10 MHz)/Zt(1 MHz), primary / secondary | 0.823 / 0.782 | 0.734 / 0.704 | 0.882 / 0.848 |
| noise_in_nv, primary / secondary | 2.80 / 3.47 | 2.62 / 3.27 | 2.92 / 3.63 |

The noise bench gives nf_dsb of 3.77, 4.04 and 3.60 dB at tt, ss and ff, against 3.56 dB
at tt for the design before (schematic, a scratch copy of the project whose noise deck
passes the primary TIA's own sizes, /tmp/wA/tree, `signoff sim signoff/kemix.toml noise
--corner tt,ss,ff -j 2 --out build/nz_final` and `--corner tt --out build/nz_base`). The
project's own noise deck still gives its primary TIA copies a 1.6 pF feedback capacitor
and cin_side 72, and reads 3.65, 3.88 and 3.51 dB (build/wA/final_noise).

## The noise deck's TIA copies

The noise deck's TIA copies (bench/noise_blocks.sp) restated the primary TIA's sizes as
their own defaults (cf_side 28, cin_side 72), so the primary copies there carried a
smaller shunt than the receiver's. The copies now take every parameter of the cell from
the top level and the TIA's own .subckt line (kemix.spice.instance_parameters), and the
benches gm_loop, gm_trim and bias_startup give the secondary TIA the top level's
parameters.
