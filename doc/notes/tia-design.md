# TIA design notes

## Operating point and headroom

The NMOS threshold in this kit sits near 0.65 V, so the first-stage output has to sit near 0.65 to 0.75 V to drive the second stage. Below an input at vcm (0.5 V), the lvt input pair leaves very little room for that. A first-stage load of plain resistors to a common diode put the resistor drop on top of the diode, and that pushed the pair into triode at tt and ff. The load now carries its drop below the outputs instead. Each load resistor runs from a first-stage output down to first_cm, and XMLA and XMLB sink the pair current from first_cm with their gates on the outputs, so the outputs sit at one XMLA Vgs. The pair's bulk is tied to vdd, which lifts its source by 0.07 V at ss and 0.18 V at ff. At ff the pair still keeps 0.18 V across its drain and source, and XMLA keeps 0.21 V against a 0.12 V Vdsat.

| Node, V | tt | ss | ff |
|---|---|---|---|
| tail | 0.98 | 1.14 | 0.84 |
| first_p, first_n | 0.69 | 0.73 | 0.66 |
| first_cm | 0.28 | 0.37 | 0.21 |
| outputs | 0.493 | 0.496 | 0.482 |

## Gain spread over corners

With a fixed 20 uA reference, gm times R falls from ss to ff on both stages. The first version's open-loop gain moved from 35 at ss to 10 at ff, so Zbb missed the 170 to 320 ohm window at both ends. The mirror that takes ibias has its second device degenerated (delta-Vgs across RB), so the tail current goes as Vt/RB. With the pair near weak inversion and load resistors of the same material as RB, the first-stage gain gm R then depends mostly on a resistor ratio. The open-loop gain reads 26.8, 25.3 and 22.5 dB at ss, tt and ff, and Zbb 233, 245 and 287 ohm. The loss at ff comes from the pair's lower gm/Id at 85 C.

## Loop gain with the normal source

With RF = 4.7 kohm and a 250 ohm source, the feedback factor at DC is only 0.05, so the loop gain sits near 1 at low frequency. That is true of any matched shunt-feedback input, because the loop gain is about rsource/Zbb. The first cut traded open-input margin for a larger CF so that this loop crossed unity at all, and at ff its peak was only about 1.08. The bench now prints, in place of that marginal figure, the least phase margin over sources from the normal one up to open in 3 dB steps. A source whose loop never reaches unity is stable by the small-gain argument and is skipped, and every source that does cross is judged. In practice the least margin is the open-input one.

## Miller capacitance

The cell has a Miller capacitor of 1.3 pF with about 640 ohm in series on each side. The pole it sets is gm1/(2 pi A Cm), so its size scales with the pair's gm, which is 5.5 times what it was when 0.24 pF was enough. It puts the open-loop pole near 21 MHz, next to the RF and CF feedback pole, so Zbb stays flat and nearly real from 1 to 10 MHz (245 ohm and 7 degrees capacitive at 10 MHz at tt). A trial with 0.24 pF put the pole at 47 MHz, and the capacitive Zbb (18 degrees at tt) raised zforced_ratio to 1.19.

Note that leaving out one Miller capacitor still leaves tia_stability above 45 degrees (84 at tt). It shows up as a Zbb of 177 ohm at 18 degrees capacitive and a zforced_ratio of 1.39.

## Bench method

The loop gain is the return ratio of the amplifier, computed from the cell's Y matrix. We take that matrix at the real operating point through 1 F capacitors and 1 MH inductors. A private check broke the loop at the input-pair gates of a modified copy, and it agreed within 1 degree. The transient that measures power stalled at 1.4 ns while those coupling parts were in place. Shrinking them with alter before the transient fixed it.

## Start-up and latch recovery

Transients were run at tt, ss and ff with inputs to vcm through 250 ohm. With vdd ramped from 0 over 20 us, the outputs settled at 0.496 V at ss. Started from the latched state, with inputs and outputs at vdd, the cell recovered in 71 ns at ss with hold low, and in 0.70 us with hold high and open inputs (0.35 us at tt, 0.22 us at ff). The keep-alive sources (XMKP, XMKN) give XMLA and the second stage current even when the pair is cut off. The CMFB owns all of the PMOS load current, so it can pull the outputs down.
