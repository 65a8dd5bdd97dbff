# TIA and bias over the corners

The TIA's Zbb is RF/(1 + A), and its loop gain A has to hold over the corners for the
match and the test mode to hold. With the bias block's own current (13.8 uA at ss,
28.8 uA at ff) the open-loop gain read 25.1, 25.3 and 22.2 dB at ss, tt and ff, and the
primary Zbb 276, 242 and 290 ohm (schematic, `signoff sim signoff/kemix.toml tia_loop
--corner tt|ss|ff --out build/analog/tl1_CORNER`). The loss at ff is in the first stage,
not in the bias.

## Choice of reference

The first stage is a weak-inversion pair fed by the TIA's own delta-Vgs mirror across
res_high_po (XMB0, XMB1, XRB), so its gm already goes as 1/R and its gain gm RL rests on a
resistor ratio. We tried a weak-inversion delta-Vgs reference in place of the beta
multiplier (K = 8, 100/1 um devices, and K = 4 with 200/1 um), in an operating-point run
of the bias block alone at each corner. Its current moved by 0.65 times at ss and 1.46
times at ff, no narrower than the present block's 0.68 and 1.42. Its delta-Vgs did follow
UT (0.77 and 1.23 times), but res_high_po itself reads 1.17 times at ss and 0.84 times at
ff once its heads and temperature coefficient are counted. Any reference whose current
goes as 1/R spreads that much, and the pair's gm follows 1/R under either reference. So
the beta multiplier stays, and the corner work went into the TIA's first stage.

The resistor spread still reaches Zbb directly, because RF is res_high_po too. With A
held, Zbb moves with R by about +15% at ss and -15% at ff. That cannot be removed with
an on-chip resistor as the only reference, and it is what remains of the ss match
problem (see the note on the input shunt and S11).

## Cause of the gain loss at ff

At ff the input pair had 0.149 V across it against a 0.117 V Vdsat, so its output
conductance (2.4 mS against 0.92 mS at tt) took the first-stage gain from 3.6 to 2.4.
Two things set that drain room: the pair's Vsg against XMLA's Vgs, and the input level,
which sat 45 mV below vcm at ff because the normal-mode CMFB's neutral current (4.25
times the error amplifier's half tail, through XMPD into the loads) was short of the
second stage's current by 125 uA there. The CMFB loop gain of about 6 turned that into
the offset.

XMEO is now 4.6 times XMEM (and the hold-mode replica XMRO 2.3 times XMED), so the
neutral current sits between the ss and ff needs. The output level reads 0.510, 0.514
and 0.490 V at tt, ss and ff (it was 0.493, 0.501 and 0.455 V), and the pair keeps
0.174 V at ff.

| Figure (schematic, tia_loop) | tt | ss | ff |
|---|---|---|---|
| open-loop gain, XMEO 4.25x (dB) | 25.3 | 25.1 | 22.2 |
| open-loop gain, XMEO 4.6x (dB) | 25.4 | 25.1 | 23.6 |
| primary Zbb at 10 MHz, XMEO 4.25x (ohm) | 242 | 276 | 290 |
| primary Zbb at 10 MHz, XMEO 4.6x (ohm) | 240 | 275 | 254 |
| secondary Zbb at 10 MHz, XMEO 4.6x (ohm) | 113 | 135 | 117 |
| zforced_ratio primary / secondary, XMEO 4.25x | 1.02 / 0.98 | 1.01 / 0.94 | 0.90 / 0.88 |
| zforced_ratio primary / secondary, XMEO 4.6x | 1.03 / 0.99 | 1.01 / 0.94 | 1.02 / 1.01 |

Runs: `--out build/analog/tl1_CORNER` (4.25x) and `--out build/analog/tl2_CORNER`
(4.6x), both with the 10.4 pF primary shunt. The output levels come from an
operating-point run of one TIA with the bias block at each corner.

## Attempts

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | Weak-inversion delta-Vgs bias reference | current 0.65 / 1.46 times tt at ss / ff, against 0.68 / 1.42 | operating point of the bias block alone |
| 2 | XMEO 4.6x, XMRO 2.3x | ff open-loop gain 22.2 to 23.6 dB, ff Zbb 290 to 254 ohm | `tia_loop`, `build/analog/tl2_CORNER` |
| 3 | Primary feedback capacitor halved in side (cf_side 14, 0.4 pF), to make Zbb inductive at 10 MHz and cancel the RF node's capacitance | Zbb 272 / 332 / 278 ohm at +5.6 / +6.2 / +0.3 degrees, hold-mode CMFB margin 38.9 / 39.7 / 40.8 degrees | the tl2 decks with cf_side 14, run by ngspice directly; rejected |

## Final figures

| Figure (tia_loop, schematic, 14.2 pF primary shunt) | tt | ss | ff |
|---|---|---|---|
| tia_stability, least margin (deg) | 71.0 | 69.9 | 75.4 |
| cmfb_stability, least margin (deg) | 52.3 | 53.0 | 51.7 |
| open-loop gain (dB) | 25.4 | 25.1 | 23.6 |
| primary Zbb at 10 MHz (ohm, deg) | 237, -12.5 | 271, -14.8 | 251, -14.8 |
| secondary Zbb at 10 MHz (ohm, deg) | 113, +2.7 | 135, +3.0 | 117, -1.3 |
| zforced_ratio, worst | 1.04 | 1.03 | 1.04 |
| noise_in_nv primary / secondary | 2.51 / 3.00 | 2.28 / 2.69 | 2.90 / 3.50 |
| TIA power (mW) | 3.84 | 2.30 | 6.24 |

Runs: `signoff sim signoff/kemix.toml tia_loop --corner tt --out build/analog/tl4_tt` and
`--corner ss,ff -j 1 --out build/analog/tl4_ssff`.

The input pair and its loads have changed since these runs, for the crossed corners.
The present TIA's figures are in the note on the TIA at the crossed corners.

## Still open

The primary Zt(10 MHz)/Zt(1 MHz) reads 0.838, 0.885 and 0.909 at ss, tt and ff with the
14.2 pF shunt (run `--out build/analog/tl4_tt` and `--out build/analog/tl4_ssff`), because
the open-loop pole (15.8, 20.4 and 30.1 MHz) and the RF CF pole both move with the
corner's R and C while the IF stays at 10 MHz. The secondary TIA, whose poles sit well
above 10 MHz, reads 0.999 to 1.000. A primary TIA with both poles higher would flatten
this and take most of the test mode's corner error with it, at the cost of the Zbb
phase that the match now relies on.
