# TIA: input shunt capacitance and S11 at ss

With the low-noise TIA and 7.8 pF of shunt MIM at each primary input, the receiver read
S11 = -8.91 dB at ss (input impedance 71 - j41 ohm), against -9 dB, while tt and ff read
-10.7 and -9.4 dB. At ss the bias block gives 13.8 uA, so the TIAs' loop gain is lower
and Zbb higher in the receiver than in the TIA's own bench at 20 uA, and the baseband
nodes hold less well at the LO harmonics.

Fix: 10.4 pF of shunt MIM (cin_side 72). The receiver then reads -9.08 dB at ss,
-11.2 dB at tt and -9.9 dB at ff (`signoff sim signoff/kemix.toml receiver --corner
ss,tt,ff --out build/cin72`). The margin at ss is under 0.1 dB. A bias current that
holds over the corners would widen it, because the spread of the TIAs' loop gain is
what moves Zbb.

## Larger shunt with the bias-fed benches

The primary shunt is now 14.2 pF (cin_side 84). The switched-network model of the
test-mode derivation, with Zbb 275 ohm and Rsw 14 ohm as at ss, put the gain from
11.1 to 14.2 pF at about 0.5 dB of S11. The receiver, with the TIA's CMFB change (the
note on the TIA over the corners) and the 14.2 pF shunt, reads:

| Figure (receiver, schematic) | tt | ss | ff |
|---|---|---|---|
| S11, XMEO 4.25x and 10.4 pF, first cut (dB) | -11.2 | -9.08 | -9.9 |
| S11, XMEO 4.6x and 10.4 pF (dB) | -11.28 | -8.99 | -10.66 |
| S11, XMEO 4.6x and 14.2 pF (dB) | -11.55 | -9.08 | -11.05 |
| input impedance, last row (ohm) | 52.1 - 27.9j | 69.8 - 39.7j | 49.2 - 29.0j |
| worst conversion gain, last row (dB) | 28.75 | 27.74 | 27.70 |

Runs: `signoff sim signoff/kemix.toml receiver --corner C --out build/analog/rx1_C`
(middle row) and `--out build/analog/rx2_C` (last row); the first cut's row is the
README's run R.

The aim of -10 dB is met at tt and ff but not at ss. The CMFB change raised the ss input
level by 13 mV, which costs the switches gate drive there, and the larger shunt won that
back and no more. At ss the real part is 18 ohm above tt. About 4 ohm of that is Zbb,
which moves with res_high_po (+17% at ss); the rest comes from the switch and the LO
edges at 1.62 V, outside the TIA. The capacitive part (-40 ohm at ss) is the larger
cost. A Zbb made inductive at 10 MHz would cancel it (the switched-network model gives
-25 to -16 ohm for a 20 degree inductive Zbb), but the attempt with a smaller feedback
capacitor cost the hold-mode CMFB its margin (attempt 3 in the note on the TIA over the
corners).

With the longer input pair of the note on the TIA at the crossed corners, the 14.2 pF
shunt is kept. The receiver then reads -9.26 dB at ss, -12.72 dB at tt and -13.41 dB at
ff, and -10.19 dB at its worst crossed corner (fast transistors, 1.62 V, 85 C), on a core
schematic held at one version (runs build/analog2/rx_e_a and rx_e_b). The ss margin is
still under 0.3 dB.

## Stacked shunt

For blocker linearity each shunt is now a metal-4 MIM stacked on the metal-3 MIM of the
same side, 28.4 pF a side on the primary (and 40.2 pF on the secondary), with the
primary feedback capacitor at 1.8 pF. Capacitance across the two inputs, which acts on
the differential signal alone, cost S11 at ss 0.2 to 0.5 dB for 5 to 10 pF, while the
same filtering from each input to ground did not. The note on blocker linearity has the
attempts. The receiver reads S11 of -11.96, -9.40 and -12.70 dB at tt, ss and ff with
the stacked shunts (extracted core, build/wA/final_receiver), against -12.68,
-9.36 and -13.01 dB before. The input impedance at ss is 59.0 - 38.1j ohm (68.6 - 38.1j
before): the real part falls by about 10 ohm at ss and the reactance does not move.
