# Gm cell imbalance in test mode

The testmode_imbalance bench runs the whole test mode with the Gm cell's NMOS threshold
shifted by +12 or -12 mV, which moves the inverter's DC current by about the 3 sigma
imbalance of 340 uA, and reads gmo against vcm in every dwell and the forced secondary
outputs' room from the rails. Our own rows ask for gmo within 30 mV of vcm and at least
0.2 V of room.

| Corner, shift | gmo from vcm, worst (mV) | room from a rail (V) | Run |
|---|---|---|---|
| ss, +12 mV | 21.2 | 0.470 | clean-clone CI of the commit before this note, build/signoff/kemix |
| ss, -12 mV | 143.8 | 0.540 | the same |
| ff, +12 mV | 122.3 | 0.083 | the same |
| ff, -12 mV | 22.2 | 0.476 | the same |

All four come from the drawn core with the schematic Gm cell, TIAs and bias block. The
servo holds gmo for one sign at each corner and not for the other. With the secondary
switches open (the four primary dwells) gmo sits 140 to 144 mV low at ss and 112 to 122
mV high at ff, and a forced secondary switch pulls it back only to 44 to 51 mV and 32 to
37 mV, because the servo's integrator has already run its trim current to the end of
its range. The trim is an NMOS current of 0 to 15 uA into the PMOS replica against a
fixed 15 uA, so its range is one-sided, and where the corner moves the Gm cell's own
balance to one end of that range a 3 sigma imbalance of the same sign is left
uncorrected. At ff with +12 mV the forced secondary outputs come within 83 mV of a rail,
so such a reading would not be linear.

## The fix: a trim that reaches both ways

The servo's operating points at each corner, from an operating-point deck of the Gm cell
with the bias block, hold state (gmo's only load an open secondary switch and its TIA),
and a threshold shift on XMN (build/gmtrim/dc, run by hand, schematic), showed why: the
trim current the balance needs was 10.8 uA at ss, 6.6 uA at tt and 0.55 uA at ff with no
shift, and 12 mV moved it by about 3 uA. At ss the trim topped out at 12.2 uA, because
the replica's drain (pbias, the Gm PMOS gate bias) sits at only 0.37 V there and the
30 kohm degeneration of the trim device took all of it; at ff the trim was already near
zero. The replica's current tracks the inverter's NMOS current (their ratio stays within
143 to 172 at every corner, crossings included), while the fixed part followed ibias,
which runs 2:1 over the corners.

What was tried, in order (servo phase margin from `signoff sim signoff/kemix.toml
gm_loop --corner tt|ss|ff`, schematic with the bias block):

| # | Change | Trim reach | Least servo PM (deg) |
|---|---|---|---|
| a | fixed part 0.5 ibias, degeneration 7.5 kohm into pbias | +/-24 mV at tt, ss, ff | 45.4 at ss |
| b | as a, servo tail about halved | the same | 60.6 at ss |
| c | as a, servo tail about halved, 48 pF | the same | 66.4 at ss, but start-up 1.2 ms against 0.5 ms |
| d | 20 kohm trim turned round by a 1:1 mirror (XMQD, XMQO, XMND, XMNO) | top at 18 uA at ss: XMS ran out of drain room | 65.7 at ss |
| e | d with the turn-round PMOS lvt | +/-24 mV at tt, ss, ff; -12 mV missed at ss, 1.62 V, 85 C | 65.4 at ss |
| f | a fixed part copied from the inverter's NMOS gate bias (XMF 7/0.18 on nref) | failed: that copy follows nref, whose ratio to XMN runs 28 to 54 over the corners | not run |
| g | e with the trim device lvt (kept) | +/-12 mV at all seven corners, +/-24 mV at tt, ss, ff | 64.9 at ss, 62.1 at the crossings |

The kept design (g) has the fixed half of ibias and a trim of 0 to about 24 uA: gmo sits
within 7.5 mV of vcm at every corner and crossing with 12 mV either way (hold state,
operating point, schematic, build/gmtrim/dc/a7), and gmo is within 3 mV of its final
level 0.6 ms after the supply ramp at tt, ss and ff (gm_loop's transient read at 0.4, 0.6,
0.8 and 1.0 ms, build/final/gl_tt, gl_ss, gl_ff, run with vcm at 0.46 V); variant e had
settled by 0.6 to 0.8 ms. The servo margins in the table are from gm_loop on the
schematic Gm cell with the bias block.

## After the fix

| Corner, shift | gmo from vcm, worst (mV) | room from a rail (V) |
|---|---|---|
| ss, +12 mV | 19.9 | 0.460 |
| ss, -12 mV | 21.8 | 0.468 |
| ff, +12 mV | 20.7 | 0.460 |
| ff, -12 mV | 22.2 | 0.463 |

Run: `signoff sim signoff/kemix.toml testmode_imbalance --corner ss,ff -j 4 --out
build/gmtrim/imb_a7` (core extracted, the rest schematic). Both rows are met. The worst
reading is in the first primary dwell in every case and falls over the next three
(-22 to -8 mV at ff): the servo is still settling from the change of gmo's load when
hold rises, and the imbalance's sign makes under 2 mV of difference.

With vcm then lowered to 0.46 V (the architecture notes), the same run (`--out
build/vcm/imb`) reads:

| Corner, shift | gmo from vcm, worst (mV) | room from a rail (V) |
|---|---|---|
| ss, +12 mV | 19.8 | 0.417 |
| ss, -12 mV | 21.6 | 0.425 |
| ff, +12 mV | 22.8 | 0.423 |
| ff, -12 mV | 24.1 | 0.426 |

The outputs come 40 mV nearer the lower rail with vcm, and the first dwell's settling
reads 2 mV larger at ff.

