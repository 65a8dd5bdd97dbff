# TIA design notes

## Operating point and headroom

The NMOS threshold in this kit sits near 0.65 V, so the first-stage output has to sit near 0.65 to 0.7 V to drive the second stage. Below an input at vcm (0.5 V), the lvt input pair leaves very little room for that. A first-stage load of plain resistors to a common diode put the resistor drop on top of the diode, and that pushed the pair into triode at tt and ff. The fix was a load that carries no DC drop. With a diode plus a cross-coupled pair, the common mode sits at one NMOS Vgs. We also moved the pair to L = 2 um, because the longer lvt device needs more Vsg and so lifts its source, which gives about 0.1 V more drain room at ff.

## Gain spread over corners

With a fixed 20 uA reference, gm times R falls from ss to ff on both stages. The first version's open-loop gain moved from 35 at ss to 10 at ff, so Zbb missed the 170 to 320 ohm window at both ends. Two changes brought the spread down to about 3 dB. The first-stage gain now comes from the diode and cross-coupled width ratio (0.7), which does not depend on resistors. The mirror that takes ibias has its second device degenerated (delta-Vgs across RB), which keeps gm roughly constant over temperature.

## Loop gain with the normal source

With RF = 4.7 kohm and a 250 ohm source, the feedback factor at DC is only 0.05, so a loop gain of about 20 sits near 1 at low frequency. A loop whose gain never reaches 1 gives no phase-margin figure, and the bench prints 0 for it. The crossing comes at a higher frequency, where CF and the input capacitance set the feedback factor. A larger CF (1.6 pF, pole at 21 MHz) and less MIM input capacitance (7.8 pF plus about 3 pF of pair gate) raise that factor enough. The price is the open-input margin, which drops as the factor rises. At ff, the peak loop gain is only about 1.08.

## Miller capacitance

A Miller capacitor of 0.1 pF or more (with 1 to 2 kohm in series) raised the open-input margin to about 70 degrees. It also pulled the dominant pole down to 31 MHz at tt, under the 40 MHz the match needs, and it removed the unity crossing with the normal source. The cell therefore has no Miller capacitor. Both amplifier poles sit near 60 to 90 MHz, set by the second-stage load (the 1.8 kohm sense resistors) and by the small first-stage node.

## Bench method

The loop gain is the return ratio of the amplifier, computed from the cell's Y matrix. We take that matrix at the real operating point through 1 F capacitors and 1 MH inductors. A private check broke the loop at the input-pair gates of a modified copy, and it agreed within 1 degree. The transient that measures power stalled at 1.4 ns while those coupling parts were in place. Shrinking them with alter before the transient fixed it.

## Start-up and latch recovery

Two transients were run at ss with inputs to vcm through 250 ohm. The first ramped vdd and ibias from 0 over 100 us, and the outputs settled at 0.504 V (peak 0.518 V). The second started from the latched state, with inputs and outputs at 1.62 V, and recovered in 74 ns with hold low and 0.43 us with hold high and open inputs. The keep-alive sources (XMKP, XMKN) give the second stage current even when the pair is cut off. The CMFB owns all of the PMOS load current, so it can pull the outputs down.
