# TIA test mode

In test mode (hold high) one switch drives one TIA input and the other input is left open. Half of the forced current is then common mode, so the forced input shows (Zbb + Zcm)/2, where Zcm = RF/(1 + Tcm) and Tcm is the common-mode loop gain in hold. For the reading to be Zbb/2 within 10%, Zcm has to be small next to Zbb at 1 MHz. The first cut had Tcm of about 3.5 and showed 630 ohm instead of 110 ohm.

## Hold-mode common-mode loop

In hold, XMPD stops being a diode. Its gate moves to a replica (XMRO, XMPR) of the vcm side of the error amplifier, so pload becomes a high-impedance node and the PMOS loads add a second gain stage. XCCP and XCCN (0.8 pF each, from the outputs to pload) are the Miller capacitors of that two-stage loop. The input shunt capacitors are opened by XSCP and XSCN, and a lag network (XRLAG, XCLAG) in the input sense path adds loop gain below 5 MHz. With hold low the cell is the same as before apart from the 3 ohm switches under the shunt capacitors.

The table comes from the schematic, from `signoff sim signoff/kemix.toml tia_loop --corner tt|ss|ff`, with 7.8 pF of primary shunt MIM.

| Figure (tt / ss / ff) | Primary | Secondary |
|---|---|---|
| hold-mode cmfb_pm_deg | 53.7 / 55.4 / 52.4 | 53.6 / 54.3 / 55.6 |
| zforced_ratio | 1.02 / 1.01 / 1.04 | 0.98 / 0.96 / 1.02 |
| input level in hold, V | 0.504 / 0.503 / 0.506 | same cell |

## Failures met

A replica of the error amplifier's load scaled down by 4.25 in width left a 21 mV offset at the inputs in hold, because the narrow PMOS and NMOS do not scale with width. The replica now uses half-size devices (8.5 um and 6 um), and the offset is 3 to 6 mV over the corners.

With the hold loop compensated by XCCP and XCCN alone, the margin was 38 degrees (primary) and 17 degrees (secondary). The input shunt capacitance against CF puts a pole and zero a decade apart in the feedback factor, which costs up to 74 degrees on the secondary, and the 25 kohm input sense resistance against the error-amplifier gate added a pole near 80 MHz. Speed-up capacitors across the sense resistors gained only 5 degrees. Opening the shunt capacitors in hold removed the worst of it. They are not needed there because the LO is stopped.

With the loop stable, Tcm at 1 MHz was only about 75, and Zcm (about 70 ohm, mostly inductive) left the ratio at 1.12. More bandwidth was not available, so the lag network trades a third of the high-frequency sense gain for three times the gain below 5 MHz, with the crossing unchanged.

Even with Zcm at zero, the first cut would have read 1.12, because Zbb fell from 247 ohm at 1 MHz to 220 ohm at 10 MHz. The open-loop pole at 56 MHz against the 21 MHz feedback pole made Zbb droop. The Miller capacitor fixed that (see the design notes).

## Noise

The bench prints the input-referred differential noise at 10 MHz with a noiseless 240 ohm from each input to vcm. It reads 2.49 nV/rtHz (primary) and 3.01 nV/rtHz (secondary) at tt. The TIA noise notes give the breakdown and how the first stage got there.
