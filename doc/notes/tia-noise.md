# TIA noise

The TIA's input-referred noise sets most of the receiver's noise figure, and the primary TIA matters most. With the noise bench's other blocks fixed, the DSB NF at tt is about 6 dB when the primary TIA reads 6.4 nV/rtHz, and about 3.7 dB at 2.8 nV/rtHz. With noiseless TIAs it is about 1.5 dB.

## Where the noise comes from

The first cell read 20.1 nV/rtHz (primary, tt), and 92% of that noise power came from the first-stage NMOS loads. In this PDK's models an nfet_01v8 makes about 2.3 times 4kT gm of thermal drain noise, even at L = 4 um, while a pfet_01v8_lvt near weak inversion makes about 0.7 times 4kT gm. A diode or cross-coupled NMOS load therefore costs about three times as much noise as its gm suggests, and at L = 0.2 um flicker noise at 10 MHz doubles it again. A diode and cross-coupled load also needs more gm than a resistor for the same gain, about (1 + r)/(1 - r) times as much, where r is the cross-coupled share.

So we moved the first-stage gain onto resistors. Each resistor runs from a first-stage output down to a shared node, first_cm. Two NMOS devices (XMLA, XMLB) sink the pair current from first_cm, with their gates on the two first-stage outputs. For a differential signal their currents cancel, so first_cm stays quiet and the resistors alone set the gain (gm R, about 6). Their noise reaches both outputs equally, so it is common mode only. The second stage mirrors XMLA as before, so its current is still set by ratio.

The pair now runs at 1 mA and is wide enough to sit near weak inversion (7.6 mS per device at tt, against 1.36 mS before). Its bulk is tied to vdd. The reverse bias raises its threshold by 0.07 to 0.18 V, which puts back the drain room that the lower Vsg of a wide pair takes away. The drop across the load resistors is about 0.4 V. It is absorbed below the first-stage outputs, so it costs no pair headroom. The first stage sits one XMLA Vgs above vss, and XMLA is wide so that this is only 0.66 V at ff.

| Contribution at tt (share of output noise power) | Before | Now |
|---|---|---|
| first-stage NMOS loads | 92% | 0 (common mode) |
| input pair | 7% | 53% |
| second-stage NMOS | 1% | 20% |
| load resistors | | 13% |
| feedback resistors | under 1% | 9% |
| second-stage PMOS loads | under 1% | 3% |

## Results

The figures below are from the schematic, made by `signoff sim signoff/kemix.toml tia_loop` and `noise` at each corner, with 7.8 pF of primary shunt MIM (now 10.4 pF; see the note on S11).

| Corner | noise_in_nv primary / secondary | nf_dsb_db | TIA power, mW |
|---|---|---|---|
| tt | 2.49 / 3.01 | 3.39 | 3.83 |
| ss | 2.06 / 2.49 | 3.31 | 2.69 |
| ff | 3.00 / 3.67 | 3.68 | 5.26 |

## Attempts

Each row is one cell, with noise_in_nv for the primary at tt from a private run unless marked. The nf_dsb_db column is filled where the noise bench was run.

| Attempt | noise_in_nv | nf_dsb_db | Outcome |
|---|---|---|---|
| Starting cell: lvt pair 320/2 at 300 uA, diode and cross-coupled NMOS loads at L = 0.2 | 20.1 (bench) | 10.3 | NMOS loads give 92% of the noise power |
| Pair 2000/0.5 with bulk at vdd and 1 mA tail, same load type at L = 1 | 4.1 | | loads still give two thirds of the noise, because of the high NMOS noise factor |
| Resistive load to first_cm, no other change | 2.4 | | open-loop gain 30 dB, dominant pole 10 MHz, hold-mode CMFB margin 43 and 38 degrees |
| Second-stage gain lowered with a shorter XRSOP, Miller capacitor 1.25 pF | 2.5 | | DM figures close to the old ones, hold-mode CMFB margin 45 and 40 degrees |
| Pair bulk back on its source | 2.8 | | hold-mode margin up by 4 to 5 degrees, but the pair loses drain room and gm at ff |
| Larger hold-loop Miller capacitors (XCCP 0.8 to 1.25 pF), shorter lag resistor | 2.5 | | at most 49 and 52 degrees, the phase near 10 MHz hardly moves |
| Pair 1400/0.35 (half the gate area) with bulk at vdd, XCCP 0.8 pF | 2.8 | | hold-mode margin 55 and 56 degrees |
| Second stage and first_cm devices at L = 0.5 instead of 0.2 | 2.8 | | same margins, less flicker from the second stage |
| Same, checked at ff | 4.3 (ff) | | pair at the edge of saturation (0.13 V across 0.11 V Vdsat), gain 19.8 dB, Zbb 379 ohm outside the window |
| XMLA 250 um and XM2N 225 um so the first stage sits lower | 2.5, 3.0 at ff | 3.39 tt, 3.31 ss, 3.68 ff | kept |

## Failures met

The hold-mode common-mode loop lost about 12 degrees when the pair grew. With the pair's bulk at vdd, its gate-to-bulk capacitance no longer follows the input, so the input common-mode node gains capacitance and the divider of RF, CF and that capacitance lags near 10 MHz. The larger Miller capacitors also load the output common mode through the low first-stage common-mode impedance. Halving the pair's gate area and raising XCCP from 0.45 to 0.8 pF brought the margin back to 52 to 56 degrees.

In one trial XRSON was left at its old length while XRSOP was shortened. The unequal sense resistors turn output common mode into a differential signal, and Zbb read 440 ohm at -75 degrees. Both must always be changed together.

## What could come next

The pair and the second-stage NMOS now dominate. More tail current with a wider pair lowers the first, and a longer second stage with more first-stage gain lowers the second, but the first-stage drop (gain times about 60 mV) leaves little room for more gain at ff. The secondary TIA reads higher because its 1 kohm source sees the input shunt capacitance, so its noise gain rises at 10 MHz.
