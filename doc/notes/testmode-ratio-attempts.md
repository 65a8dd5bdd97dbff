# Test-mode ratio: attempts

The testmode_ratio row bounds the error of the predicted secondary-to-primary gain ratio
at 0.5 dB. Each attempt below names the run that gave its figure.

| # | What was tried | Error (I / Q) | Run |
|---|---|---|---|
| 1 | Closed-form LTI model of the mixer-first input with held baseband nodes; first TIA cut (a forced input read about 630 ohm); rbias 20 kohm | 8.4 dB (I) | `signoff sim signoff/kemix.toml testmode --corner tt` |
| 2 | TIA with a second gain stage in the hold-mode CM loop (forced input Zbb/2 within 7%); rbias 200 kohm; prediction from the periodic steady state of the ideal switched network, with the TIAs' RF CF poles as their roll-off and 10.8 pF of primary input capacitance | 0.93 / 1.05 dB | the same, `--out build/tm3` |
| 3 | As 2, with the constants taken from the TIA's own AC response at tt: the primary input capacitance as seen at 10 MHz (7.5 pF, the shunt MIM and pair gate less the loop's inductive part) and each TIA's measured Zt(10 MHz)/Zt(1 MHz) (0.903 and 1.002; the secondary TIA's Miller compensation keeps it flat, where its RF CF pole alone predicted 0.98) | 0.08 / 0.04 dB, recomputed from the readings of run 2 | offline, `kemix.testmode.derive` on run 2's records |
| 4 | The low-noise TIA (constants 8.4 pF, 0.899, 0.998, 115 ohm from its AC response at tt), judged at all three corners | tt 0.39 / 0.50 dB, ss 1.69 / 1.75 dB, ff 2.55 / 3.08 dB | `signoff sim signoff/kemix.toml ... testmode --corner tt,ss,ff --out build/corners` |
| 5 | As 4, with each reading a least-squares tone fit with a quadratic drift (the 100 nF DC block recharges under the tone when a switch closes, 10 mV at ff), and the open-port window clear of the hold edge | tt 0.35 / 0.23 dB, ss 1.63 / 1.56 dB, ff 1.45 / 1.37 dB | offline, `kemix.testmode` on the records of run 4 |
| 6 | The final first cut: 10.4 pF of shunt MIM at each primary TIA input for S11 at ss, and the constants taken again from that TIA at tt (11.1 pF, 0.893) | tt 0.55 / 0.67 dB, ss 1.92 / 1.99 dB, ff 1.27 / 1.34 dB | `signoff sim signoff/kemix.toml noise testmode iip3 --corner tt,ss,ff --out build/final` |
| 7 | Benches fed by the bias block; TIA CMFB neutral current at 4.6 times its diode, which keeps the ff input level within 10 mV of vcm; 14.2 pF primary shunt; the constants taken again from tia_loop and the noise bench at tt (14.5 pF, 113 ohm, 324 ohm, 0.885, 0.999) | tt 0.81 / 0.70 dB, ss 2.29 / 2.23 dB, ff 0.58 / 0.58 dB | `signoff sim signoff/kemix.toml testmode --corner tt,ss,ff -j 3 --out build/analog/tm` |

The first failure came from two causes. The 1 MHz tone reached vcm through rbias (see the
note on rbias), and the held-node formula is 0.4 to 0.9 dB off with 7.8 pF at each
baseband node. The second came from the secondary TIA's flat transimpedance and the
primary TIA's effective input capacitance, which the feedback-pole constants did not
capture.

The row stays unmet at ss and ff. The readings are sound at tt, but two things move at the
corners that fixed design constants cannot follow. The bias block's current runs from
13.8 uA at ss to 28.8 uA at ff, so each TIA's open-loop gain, its Zbb and its 10 MHz
roll-off move with it: at ss the predicted primary gain is 0.9 dB above the RF-tone
result, at ff 1.7 dB below. At ff the forced primary readings also carry quadrature
parts of up to 300 ohm, which points at the hold-mode common-mode loop running at 1.44
times its design current. The next steps are a bias whose current holds within a few
percent over the corners, and a hold-mode loop checked with the bias block's own current
rather than an ideal 20 uA.

Attempt 7 moved the ff error from 1.3 to 0.58 dB, because the TIA's gain no longer falls
at ff, but left ss at 2.3 dB and tt at 0.7 to 0.8 dB. The RF-tone ratio reads 2.40, 3.74
and 2.81 dB at tt, ss and ff, while the prediction reads 1.59, 1.46 and 2.23 dB. Two
causes remain. At tt the derivation's switched-network model is 0.7 dB off with the
14.2 pF shunt, where it was 0.55 to 0.67 dB off with 11.1 pF, so the held-node error
grows with the primary input capacitance. At ss the primary TIA's Zt(10 MHz)/Zt(1 MHz)
is 0.838 against the 0.885 constant (0.5 dB), and the forced primary readings give
Zbb = 288 ohm against 248 ohm at tt, because RF and the TIA's poles move with
res_high_po (1.17 times tt) and the MIM corner. A primary TIA whose poles sit well above
the 10 MHz IF, as the secondary's do (its ratio reads 0.999 to 1.000 at every corner),
is the next step.

The TIA's input pair was lengthened for the crossed corners (the note on the TIA at the
crossed corners), so the design constants were taken again from tia_loop at tt
(build/analog2/tl_e): 9.8 pF primary input capacitance at the IF (from Zbb = 223 ohm at
-7.9 degrees), 104 ohm secondary Zbb, and Zt(10 MHz)/Zt(1 MHz) of 0.900 and 1.007. The
test mode has not been rerun with them. The primary Zt ratio now reads 0.848, 0.900 and
0.936 at ss, tt and ff, a wider spread than the 0.838 to 0.909 before, so the corner
error at ss and ff is not expected to shrink. The next step named above, a primary TIA
with both poles well above 10 MHz, has not been tried.

Attempt 8 was run by the clean-clone CI of the drawn core with those constants
(`signoff run signoff/kemix.toml`, build/signoff/kemix of that clone): tt 0.36 / 0.40 dB
and ff 0.21 / 0.10 dB, inside the 0.5 dB limit, and ss 2.08 / 2.19 dB, outside it. The
row stays unmet at ss, where the primary TIA's roll-off (0.848) is furthest from the tt
constant and the resistor and capacitor corners are both high.

Attempt 9 is the design with the Gm servo's centred trim and vcm at 0.46 V (the
architecture notes), the same derivation constants, core extracted:
`signoff sim signoff/kemix.toml testmode --corner tt,ss,ff -j 3 --out build/vcm/tm` reads
tt 0.27 / 0.32 dB, ff 0.06 / 0.17 dB and ss 1.81 / 1.94 dB. The lower vcm gives the
switches more drive at ss and takes a quarter of a decibel off the ss error, but the
primary TIA's roll-off at ss is untouched and the row stays unmet there.

## Where the error at ss comes from

Attempt 10 took the records of run N (the design of attempt 9) apart offline. The
derivation predicted primary gains of 29.43, 29.34 and 28.73 dB at tt, ss and ff, while
the RF tone read 29.30, 27.96 and 29.11 dB, and it predicted secondary gains of 30.65,
30.67 and 29.85 dB against 30.79, 31.10 and 30.05 dB. At ss the primary path reads
1.38 dB under its prediction and the secondary 0.43 dB over it. With every TIA constant
replaced by its value at ss (Zt ratios 0.847 and 1.008, primary input capacitance
12.9 pF from Zbb = 274 ohm at -12.8 degrees, secondary Zbb 136 ohm, tia_loop at ss) the
error at ss falls from 1.81 to only 1.63 dB (I). The TIAs' roll-off is not what sets it.

The switched network of the derivation conducts for exactly a quarter of each LO period.
The drawn core's switches conduct for about 82 degrees of each 90 at tt, 68 at ss and 86
at ff (the note on the LO pulse width). Running the same ideal network with conduction
windows of those widths moves the predicted secondary-to-primary ratio by +1.09 dB from
tt to ss and by -0.43 dB from tt to ff, where the RF tone moved it by +1.65 and -0.49 dB.
While no primary switch conducts, the RF node rises, which the Gm cell senses, and the
primary current falls. The baseband impedances change that sensitivity by less than
0.3 dB over the whole range tried (primary input capacitance 5 to 50 pF, primary Zbb 150
to 300 ohm, secondary capacitance 10 to 46 pF). Because the LO is stopped in test mode,
no reading sees the conduction width. The row can be met at ss only by switches that
conduct for nearly the whole quarter at ss (gate drive, body tie, pulse width), or by a
derivation that is told the width; fixed TIA constants cannot do it.

| # | What was tried | Error (I / Q) | Run |
|---|---|---|---|
| 10 | The records of run N with the TIA constants taken at ss instead of tt | ss 1.63 / 1.77 dB (from 1.81 / 1.94) | offline, `kemix.testmode.derive` on build/signoff/kemix/spec/testmode of run N's clone |
| 11 | Stacked primary shunt (28.4 pF) and 1.8 pF feedback for blocker linearity, secondary feedback 7.3 pF so that its 10 MHz roll-off matches the primary's over the corners, constants taken again from tia_loop at tt (27.5 pF, 86.2 ohm, 43 pF, 0.823, 0.782); not kept | tt 1.11 / 1.16 dB, ss 2.00 / 2.10 dB, ff 1.34 / 1.45 dB | `signoff sim signoff/kemix.toml testmode --corner tt,ss,ff -j 3 --out build/wA/tm_1`, repeated as build/wA/final_testmode with the same figures |
| 12 | The TIAs of attempt 9, the switch body on vcm, and a derivation whose switches conduct for the tt share of each quarter (0.908 primary, 0.865 secondary), every constant taken again at tt | tt 0.09 / 0.04 dB, ss 1.43 / 1.58 dB, ff 0.60 / 0.49 dB | the README's run C |
| 13 | Attempt 12 with the stronger rising path of the S11 note's attempt 15 (NAND2 pfets and first-driver nfet at 5 um), the conduction shares taken again at tt (0.971 primary, 0.926 secondary); not kept | tt 0.09 / 0.16 dB, ss 1.29 / 1.51 dB, ff 0.23 / 0.11 dB | `signoff sim signoff/kemix.toml crosscheck testmode --corner tt,ss,ff` on a scratch copy of the project with those slices drawn, derived offline; the folder was not kept |

The primary TIA's Zt(10 MHz)/Zt(1 MHz) now reads 0.734, 0.823 and 0.882 at ss, tt and
ff and the secondary's 0.704, 0.782 and 0.848 (tia_loop, build/wA/tl_p2), so their
ratio moves by under 0.1 dB over the corners. The RF-tone ratio moved by +0.99 dB from tt
to ss and +0.08 dB from tt to ff (+1.65 and -0.49 dB before). The ideal network with
these constants and the conduction widths above gives +1.22 and -0.46 dB, so the width
accounts for the step to ss, while at ff the two differ by half a decibel. The predicted
ratio moved by +0.09 and -0.15 dB.

The error at tt grew from 0.27 to 1.1 dB. The derivation's network gives every primary
baseband node one capacitance, which stands both for the TIA input at the IF and for the
node at the LO harmonics. With the 14.2 pF shunt the IF value (9.8 pF) was well under the
node's real capacitance, and that happened to offset most of the +0.7 dB that the
conduction width at tt gives. With the larger shunt the IF value (27.5 pF) is close to
the node's own, the offset is gone, and the secondary prediction is 0.78 dB under the RF
tone at tt. The ideal network puts +0.72 dB on the ratio for the 82 degree conduction at
tt, so a derivation whose network carries the drawn core's conduction width at tt would
leave about 0.4 dB at tt; what is left at ss is the difference in conduction width
between the corners.

## Attempt 12: conduction windows in the derivation

Attempt 11 was not kept: its stacked shunts cost S11 at ss and the model's agreement
(the note on blocker linearity), and its matched roll-off moved the RF-tone ratio's step
from tt to ss by only 0.66 dB. The receiver keeps the TIAs of attempt 9.

With the switch body on vcm, the turn-on level falls and the switches conduct longer at
every corner. On the receiver's LO gates, with a 0.9 V turn-on level and each ramp taken
as a step through its midpoint, the primary switches conduct for 0.908, 0.776 and 0.934
of each quarter at tt, ss and ff, and the secondary ones for 0.865, 0.697 and 0.909. The
derivation's network now gives each switch a window of the tt share, centred on its
quarter (tests/test_switched.py checks the window's fundamental against sin(w pi / 4)
and its centre), and every other constant is taken again at tt: Rsw 8.25 ohm (body on
vcm), the RF node 1.36 pF and gmo 0.76 pF with the Gm gate clamps, Rout 322 ohm and the
offset 231 ps. The TIA constants are those of attempt 9.

The error at tt falls to 0.09 / 0.04 dB, but ss reads 1.43 / 1.58 dB and ff 0.60 /
0.49 dB. With the ss shares put into the derivation at ss, the ss error would be 0.72 /
0.87 dB, and with the ff shares at ff, the ff error 0.32 / 0.21 dB (offline, the same
records), so the share accounts for about half of the step to ss and of the error at ff.
What is left was not taken apart. The candidates are the shape of the windows (the ramps
at 1.62 V are longer than a step through their midpoints allows for) and the primary
pulses' 14 to 16 ps of overlap at ff, which the network has no way to model. The row is out of reach for a derivation with
fixed constants while the switches conduct for 78% of a quarter at ss and 93% at ff: the
predicted ratio moves by about 0.6 dB for every 0.1 of share, and the test mode reads
with the LO stopped. What would meet it is a phase slice whose edges are fast enough that every switch
conducts for nearly its whole quarter at ss while adjacent switches keep a gap at ff, so
that the share barely moves over the corners.

Attempt 13 widened the pulses at every corner: the primary shares read 0.971, 0.862 and
0.985 at tt, ss and ff, so the step from tt to ss shrank only from 0.132 to 0.109, and
the ss error from 1.58 to 1.51 dB. Adjacent primary switches then conducted together for
26 to 31 ps at tt and 40 to 43 ps at ff. The share's spread, not its level, is what the
row needs to shrink.

## After the LO timing change

The divider of the LO timing change (the note on LO timing at 500 MHz) was not an attempt
at this row, but it narrowed the share's spread. On the receiver's LO gates at 400 MHz in
the README's run D the primary shares read 0.923, 0.849 and 0.943 at tt, ss and ff and
the secondary ones 0.905, 0.825 and 0.934, so the step from tt to ss fell from 0.132 to
0.074. With the derivation's constants taken again at tt (offset 242 ps, shares 0.923 and
0.905), the row reads tt 0.00 / 0.05 dB, ss 1.27 / 1.16 dB and ff 0.555 / 0.501 dB,
against 0.09 / 0.04, 1.43 / 1.58 and 0.60 / 0.49 dB in run C. It stays unmet at ss and ff.

The hold synchronizer (the note on the divider's start from hold) was not an attempt at
this row either. The derivation's constants were taken again at tt by the same method,
which gives 242.4 ps, 0.9225 and 0.9050 on the design of run D: offset 243 ps, shares
0.923 and 0.907. The README's run E reads tt 0.025 / 0.017 dB, ss 1.23 / 1.20 dB and ff
0.562 / 0.473 dB, so the row stays unmet at ss and, on the I pair, at ff.
