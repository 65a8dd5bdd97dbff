# Gm cell and servo: design notes

The Gm cell is an inverter (XMN, XMP) whose gates are AC-coupled from the RF node by 4 pF MIM capacitors and biased through 1 Mohm res_high_po, so the input high-pass sits near 40 kHz. The NMOS gate follows a 100 uA reference diode (5x ibias), and the PMOS gate follows a narrow replica of XMP. The replica carries a fixed 15 uA and a trim current set by the servo, so the servo only has to correct the residual imbalance. The servo amplifier compares the low-passed gmo level with vcm and integrates on a 32 pF capacitor.

The table comes from `signoff sim signoff/kemix.toml gm_loop --corner tt|ss|ff` with gmo loaded by 800 ohm in the normal case and 120 ohm in the forced case. The bench now uses 1.6 kohm and 60 ohm; that run (`--out build/gmloop`) gives margins of 73.2 degrees or more.

| Figure (gm_loop, schematic) | tt | ss | ff |
|---|---|---|---|
| phase margin, normal / hold / forced switch (deg) | 81.5 / 76.1 / 89.2 | 79.5 / 73.2 / 88.6 | 84.6 / 81.3 / 90.1 |
| crossover, normal / hold / forced switch (kHz) | 3.2 / 4.9 / 1.1 | 3.4 / 5.0 / 1.2 | 2.7 / 3.9 / 1.0 |
| Gm at 410 MHz (mS) | 57.0 | 61.6 | 51.8 |
| input capacitance (pF) | 0.58 | 0.60 | 0.57 |
| gmo offset, normal load (mV) | -3.3 | -3.4 | -1.9 |
| power with its 20 uA ibias (mW) | 6.42 | 5.50 | 7.05 |

With gmo unloaded, the trim absorbs an imbalance of at least +/-600 uA at every corner before the amplifier saturates. Eight mismatch samples at each corner kept gmo within 11 mV of vcm.

Note that the cell's current follows ibias. With the bias block's own current (13.8 uA at ss, 28.8 uA at ff) the inverter carries 2.2 mA at ss and 4.7 mA at ff, and the servo still holds gmo.

## Failures met

**Long-channel PMOS pair in the servo amplifier.** A pfet_01v8 with l = 2 needs about 1.1 V of Vsg at a fraction of a microamp, so the pair sources sat at 1.6 V and the tail source collapsed at ss. The pair is now l = 0.5 with its bulk on the common source, at a 50 nA tail, and the amplifier drives an NMOS trim device whose gate sits near an NMOS Vgs instead of the PMOS gate itself.

**Narrow reference diode for the NMOS mirror.** A 1.2 um diode mirrored 1:182 into the inverter NMOS gave 3.2 mA at tt but a ratio of 114 at ff and 206 at ss, because the kit bins by width and scales the threshold shift with 1/W. The reference diode is now 7 um wide, in the same bin as XMN, and is fed 100 uA through a 5x mirror. The inverter current now stays within 6% over the corners for a fixed ibias.

**Short pair with too little output resistance.** An l = 0.15 pair at 25 nA a side left gmo 20 to 30 mV below vcm, because its low output resistance turned the trim node's distance from the mirror node into offset. The l = 0.5 pair brought the offset to about 3 mV.

**Loop break left in the transient.** The 1 GH inductor and 1 F capacitor that break the loop for the AC runs also held sense during the settling transient, so gmo drifted to 0.27 V. The testbench shorts the break before the transient.

**Crossover too close to the input high-pass.** The first amplifier (degenerated pair at 0.5 uA, 25 pF) crossed at 7.7 kHz in hold with 53 degrees of margin, because the 18 kHz gate high-pass and the sense filter sat close above it. A lower-gm amplifier, a 1 Mohm gate resistor (40 kHz high-pass), a 50 kHz sense filter and 32 pF brought the hold crossover to 5 kHz with 73 degrees or more at every corner.

## With the bias block and a real secondary TIA

gm_loop now biases the cell from the bias block and loads gmo with one secondary TIA
input through a secondary-size switch: on in normal operation, off in hold, and on with
the TIA in hold for a forced switch. That input is a lower resistance than the 1.6 kohm
the bench used before, so the normal crossover fell to about 0.7 kHz.

| Figure (gm_loop, schematic) | tt | ss | ff |
|---|---|---|---|
| least phase margin (deg) | 76.1 | 72.6 | 80.4 |
| crossovers (kHz) | 0.71 to 4.9 | 0.74 to 5.1 | 0.86 to 4.4 |
| Gm at 410 MHz (mS) | 55.9 | 48.7 | 62.0 |
| input capacitance (pF) | 0.58 | 0.59 | 0.58 |
| gmo offset against vcm (mV) | -3.2 | -2.9 | -2.3 |
| power (mW) | 6.39 | 3.76 | 9.95 |

Runs: `signoff sim signoff/kemix.toml gm_loop --corner C --out build/analog/gl1_C`.

The output resistance is left as it was (324 ohm at tt from the noise bench, run
`signoff sim signoff/kemix.toml noise --corner tt --out build/analog/nz1_tt`). A PMOS
cascode would fit in the 1.12 V above gmo at 1.62 V, but the NMOS side has only the
0.5 V of gmo, so a cascode there leaves under 0.25 V for each device. Longer channels
add input capacitance at the RF node, where the match has no margin at ss. Neither was
tried; the test-mode derivation takes the Rout at tt as its constant.

The trim stage was later rebuilt so that it reaches a Gm cell imbalance of either sign at every corner; the note on the Gm cell imbalance has the design and its figures.
