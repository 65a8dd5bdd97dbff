# Model against transistors: conversion gain

The specification asks the model and the transistors to agree on conversion gain within
0.5 dB. The model's first forms missed that by up to 1.4 dB, each for a reason that a
block simulation could supply. Every row below compares the model's pair gains with the
whole-receiver transient on the drawn core at the same corner (the receiver bench's
figures in the README's run of the kept design, and the crosscheck bench). The runs of
attempts 2 to 5 used the block deck of kemix.model_blocks at the corner with the
mismatch off.

| # | Model | Worst pair error (model minus transistors) | Run |
|---|---|---|---|
| 1 | The noise bench's held-node closed form: ideal 25% windows, Rs and Rsw in series, no RF node capacitance | tt +0.61 dB primary, -0.65 dB secondary; ss +0.68, -0.80; ff +0.66, -0.51 (schematic core) | blocks of build/sch/noise against build/sch/rx |
| 2 | RF node and baseband nodes solved on a grid of 81 harmonics, windows from the gates' vdd/2 crossings, RF node capacitance read with every switch open (1.86 pF), baseband nodes held at the harmonics | tt +0.15 dB primary, -1.44 dB secondary | build/model/try_tt against the receiver at tt (build/vcm/rx_ttff) |
| 3 | As 2, with each switch's conductance a trapezoid from its gate's crossings of 1.0 V and of 80% of the overdrive, and the baseband nodes held by 15 and 21 pF at the harmonics | tt -0.01 dB primary, -0.55 dB secondary | the same runs |
| 4 | As 3, with the RF node's conductance and capacitance read with s0 forced (1.26 pF, 0.9 mS) and the TIAs' input capacitance read at the LO (11.6 and 20.6 pF) | tt 0.478 dB (secondary Q) | `signoff sim signoff/kemix.toml crosscheck --corner tt --out build/model/cc_tt` |
| 5 | As 4, with gmo's capacitance read from its voltage against the RF node with every switch open (0.72 pF at tt) | tt -0.15 / -0.15 / -0.28 / -0.31 dB, ss +0.05 / +0.02 / -0.33 / -0.36 dB, ff -0.05 / -0.06 / -0.33 / -0.31 dB (primary I, Q, secondary I, Q) | block decks in build/model/agree_tt, agree_ss, agree_ff against the receiver at each corner (build/vcm/rx_ttff, build/s11/vcm51); the crosscheck bench itself read 0.356 dB at ss and 0.211 dB at ff (`crosscheck --corner ss,ff --out build/model/cc_ssff`) |

Attempt 5 is the model as built. What attempt 2 missed was the switch's edges: a gate
crossing vdd/2 is not a switch conducting, and the conduction window that follows the
overdrive is narrower and softer, which raises the input resistance and the RF node's
voltage. The secondary path carries that voltage, so it read 1.4 dB low while the primary
path, whose gain also falls with a narrower window, was close. The rest came from loads
read at the wrong operating point: with every switch open the Gm cell drives only its own
output resistance, and its Miller capacitance at the RF node is half as large again as in
normal operation.

The remaining error is the secondary path reading 0.3 dB low at every corner. The model
reads each TIA's input as a capacitance at every LO harmonic, in one drive mode, and the
RF node's admittance at 410 MHz for all harmonics, so the harmonic re-radiation is only
approximate.

## The switch body on vcm and the TIA copies

Two changes together took the secondary error past the limit. The noise deck's primary
TIA copies had been built with stale defaults of their own (a 10.4 pF shunt instead of
the receiver's 14.2 pF), and once they took the cell's own parameters the model's input
capacitance for the primary TIA rose from 11.6 to 15.2 pF at tt, which alone took
0.19 dB off the model's secondary gain. With the switch body on vcm as well, the
crosscheck bench read 0.533 dB at tt (secondary I and Q 0.51 and 0.53 dB under the
transistors), 0.518 dB at ss and 0.472 dB at ff, on a scratch copy of the design as kept.

| # | Model | Worst pair error | Run |
|---|---|---|---|
| 6 | As 5, with the TIA copies' parameters corrected and the body on vcm (switch turn-on level 0.9 V) | tt 0.533, ss 0.518, ff 0.472 dB, every one the secondary path low | crosscheck at tt, ss and ff on a scratch copy of the integration, not kept |
| 7 | As 6, with each TIA input's conductance at the harmonics | tt 0.370, ss 0.422, ff 0.299 dB (every pair low, secondary most) | the README's run C; the same figures within 0.01 dB from the records of attempt 6 through the rebuilt model, offline |

The shunt MIM at each TIA input sits behind its 3 ohm hold switch, so at the LO
harmonics the input is lossy as well as capacitive. Attempt 7 reads the real part of one
input's admittance at fLO (7.2 mS on a primary input and 12.0 mS on a secondary one at tt) beside its capacitance and
scales it with the square of frequency, which holds for a series RC while its time
constant is small against the harmonic's period (0.11 at fLO, 0.32 at 3 fLO, 0.54 at
5 fLO for 14.2 pF and 3 ohm, where the square law reads 1.3 times high). The error is
now spread over both paths rather than carried by the secondary alone.

With the divider of the LO timing change (the note on LO timing at 500 MHz), whose LO
windows the model takes from the extracted core as before, the README's run D reads
0.369, 0.449 and 0.283 dB at tt, ss and ff, against 0.370, 0.422 and 0.299 dB for
attempt 7. The margin at ss is 0.05 dB.
