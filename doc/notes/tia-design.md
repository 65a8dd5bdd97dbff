# TIA design notes

## Operating point and headroom

The NMOS threshold in this kit sits near 0.65 V, so the first-stage output has to sit near 0.65 to 0.7 V to drive the second stage. Below an input at vcm (0.5 V), the lvt input pair leaves very little room for that. A first-stage load of plain resistors to a common diode put the resistor drop on top of the diode, and that pushed the pair into triode at tt and ff. The fix was a load that carries no DC drop. With a diode plus a cross-coupled pair, the common mode sits at one NMOS Vgs. We also moved the pair to L = 2 um, because the longer lvt device needs more Vsg and so lifts its source, which gives about 0.1 V more drain room at ff.

## Gain spread over corners

With a fixed 20 uA reference, gm times R falls from ss to ff on both stages. The first version's open-loop gain moved from 35 at ss to 10 at ff, so Zbb missed the 170 to 320 ohm window at both ends. Two changes brought the spread down to about 3 dB. The first-stage gain now comes from the diode and cross-coupled width ratio (0.7), which does not depend on resistors. The mirror that takes ibias has its second device degenerated (delta-Vgs across RB), which keeps gm roughly constant over temperature.

## Loop gain with the normal source

With RF = 4.7 kohm and a 250 ohm source, the feedback factor at DC is only 0.05, so the loop gain sits near 1 at low frequency. That is true of any matched shunt-feedback input, because the loop gain is about rsource/Zbb. The first cut traded open-input margin for a larger CF so that this loop crossed unity at all, and at ff its peak was only about 1.08. The bench now prints, in place of that marginal figure, the least phase margin over sources from the normal one up to open in 3 dB steps. A source whose loop never reaches unity is stable by the small-gain argument and is skipped, and every source that does cross is judged. In practice the least margin is the open-input one.

## Miller capacitance

The cell now has a Miller capacitor of 0.24 pF with about 1 kohm in series on each side. It puts the open-loop pole near 21 MHz, next to the RF and CF feedback pole, so Zbb stays flat and nearly real from 1 to 10 MHz (247 and 247 ohm at tt, 6.7 degrees capacitive at 10 MHz). It also raises the open-input margin from 54 to 76 degrees. The first cut had dropped a Miller capacitor because it removed the unity crossing with the normal source, which the bench no longer requires.

Note that leaving out one Miller capacitor still leaves tia_stability above 45 degrees (74.6 at tt). It shows up as a Zbb that droops by 13% from 1 to 10 MHz and a zforced_ratio of 1.22. The lag capacitor XCLAG, left out, drops the hold-mode cmfb_pm_deg to 19.6 and 15.6 degrees at tt.

## Bench method

The loop gain is the return ratio of the amplifier, computed from the cell's Y matrix. We take that matrix at the real operating point through 1 F capacitors and 1 MH inductors. A private check broke the loop at the input-pair gates of a modified copy, and it agreed within 1 degree. The transient that measures power stalled at 1.4 ns while those coupling parts were in place. Shrinking them with alter before the transient fixed it.

## Start-up and latch recovery

Two transients were run at ss with inputs to vcm through 250 ohm. The first ramped vdd and ibias from 0 over 100 us, and the outputs settled at 0.504 V (peak 0.518 V). The second started from the latched state, with inputs and outputs at 1.62 V, and recovered in 74 ns with hold low and 0.43 us with hold high and open inputs. The keep-alive sources (XMKP, XMKN) give the second stage current even when the pair is cut off. The CMFB owns all of the PMOS load current, so it can pull the outputs down.
