# Crossed corners

The locked corners pair slow transistors with the low supply and the cold end (ss at 1.62 V and -40 C) and fast transistors with the high supply and the hot end (ff at 1.98 V and 85 C), and they move the resistors and capacitors the same way as the transistors. The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 85 C, so we also run the four crossings below, each with the passives at the corner opposite to the transistors.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 | -40 | low |
| ss_lv_hot | ss | 1.62 | 85 | low |
| ff_lv_hot | ff | 1.62 | 85 | high |
| ff_hv_cold | ff | 1.98 | -40 | high |

The crossings have their own configuration, bench/crossed.toml. It sits outside signoff/, so CI never runs it. It lists the LO benches, the shortest benches of the other blocks (tia_loop, gm_loop, gm_trim, bias_startup, noise) and the whole receiver with the specification's limits, and three rows of our own that hold adjacent LO pulses apart (gap at least 0). Like signoff/kemix.toml it takes the core from its layout, so `make core` comes first; the tables below that predate that say they were run on the schematic. One command runs one bench at all four crossings, for example

```
signoff sim bench/crossed.toml tia_loop --out build/crossed/tia_loop
```

The configuration has no mismatch rows, so lo_timing runs its nominal sample only. `signoff sim` also accepts two `--at` options together (`--at vdd=1.98 --at temp=-40` with `--corner ss` gave a run at ss, 1.98 V and -40 C), but that keeps the passives of the named corner, which is why the crossings are corners of their own.

## LO generator

The figures are from the drawn core's extracted netlist with the divider of the LO timing change, made by `signoff sim -j 1 bench/crossed.toml lo_offset lo_timing --samples 0 --out build/lo/crossed` on the design of the README's run D. The same command on the design of run C (a scratch copy, `-j 6`, folder not kept) gave the figures in the last column. lo_offset runs at 300, 400 and 500 MHz and lo_timing at 400 MHz. An offset is taken between the centres of a secondary pulse and its primary, and a gap from a pulse's falling crossing at vdd/2 to the next phase's rising crossing in the same set (negative is an overlap). The worst value is over the four phases and, for lo_offset, the three frequencies.

| Crossing | Bench | Figure | Limit | Run D design | Result | Run C design |
|---|---|---|---|---|---|---|
| ss_hv_cold | lo_offset | offset_deg | 15 to 75 deg | 24.63 to 41.25 | pass | 23.21 to 38.90 |
| ss_hv_cold | lo_offset | gap_primary_ps | at least 0 | 5.1 | pass | 22.1 |
| ss_hv_cold | lo_offset | gap_secondary_ps | at least 0 | 12.5 | pass | 48.0 |
| ss_hv_cold | lo_timing | gap_min_deg | at least 0 | 0.89 | pass | 3.48 |
| ss_lv_hot | lo_offset | offset_deg | 15 to 75 deg | 35.47 to 59.57 | pass | 34.21 to 57.50 |
| ss_lv_hot | lo_offset | gap_primary_ps | at least 0 | -3.6 | miss | -19.4 |
| ss_lv_hot | lo_offset | gap_secondary_ps | at least 0 | 6.1 | pass | 5.8 |
| ss_lv_hot | lo_timing | gap_min_deg | at least 0 | -0.41 | miss | -1.90 |
| ff_lv_hot | lo_offset | offset_deg | 15 to 75 deg | 27.59 to 46.27 | pass | 25.24 to 42.28 |
| ff_lv_hot | lo_offset | gap_primary_ps | at least 0 | -5.1 | miss | -1.7 |
| ff_lv_hot | lo_offset | gap_secondary_ps | at least 0 | 3.3 | pass | 23.9 |
| ff_lv_hot | lo_timing | gap_min_deg | at least 0 | -0.57 | miss | 0.05 |
| ff_hv_cold | lo_offset | offset_deg | 15 to 75 deg | 17.97 to 30.08 | pass | 18.09 to 30.22 |
| ff_hv_cold | lo_offset | gap_primary_ps | at least 0 | 11.0 | pass | 9.8 |
| ff_hv_cold | lo_offset | gap_secondary_ps | at least 0 | 15.5 | pass | 33.2 |
| ff_hv_cold | lo_timing | gap_min_deg | at least 0 | 1.70 | pass | 1.63 |

The offset stays inside 15 to 75 degrees at every crossing. Its low end comes from ff_hv_cold at 300 MHz (17.97 degrees, 20% above the limit), below the locked ff corner's 21.29 degrees, because cold, fast transistors at the high supply make the shortest chain delay. Its high end comes from ss_lv_hot at 500 MHz (59.57 degrees).

The gap rows hold adjacent pulses apart at vdd/2, which is stricter than the switches need: at 1.62 V and 85 C vdd/2 is 0.81 V, near the switches' turn-on level, and the architecture notes ("Switch body on vcm") accept conduction overlaps at ff. Both designs miss the primary gap at the low-supply, hot crossings. The stronger divider narrowed the miss at ss_lv_hot from 19.4 to 3.6 ps and widened it at ff_lv_hot from 1.7 to 5.1 ps, where the secondary gap also fell from 23.9 to 3.3 ps. These rows stay on the pending list.

If a later change to the delay chain loses the margin at ff_hv_cold, the remedy from the LO timing plan applies: take part of the delay from an inverter loaded by a res_high_po and cap_mim_m3_1 section, whose spread over the corners is smaller than a plain inverter's.

## Other blocks

The shortest bench of each other block ran once at the four crossings, on the schematic:
`signoff sim bench/crossed.toml BENCH --out build/lead/crossed_BENCH` for tia_loop,
gm_loop and bias_startup, and the whole receiver from a copy of the configuration with
the receiver bench added (build/lead/crossed_rx.toml, run build/lead/crossed_rx_fflh).

| Crossing | Bench | Figure | Limit | First cut | Result | Run |
|---|---|---|---|---|---|---|
| ss_hv_cold | tia_loop | cmfb_pm_deg, least | at least 45 | 46.3 | pass, thin | build/lead/crossed_tia_loop |
| ff_lv_hot | tia_loop | open-loop gain, primary Zbb | plan: 170 to 320 ohm within 30 deg | 19.1 dB, 426 ohm at -36 deg | miss | build/lead/crossed_tia_loop |
| ff_lv_hot | receiver | s11_db | at most -9 | -6.87 | miss | build/lead/crossed_rx_fflh |
| ff_lv_hot | receiver | gain_db, worst | at least 24 | 25.0 | pass | build/lead/crossed_rx_fflh |
| every crossing | gm_loop | pm_deg, least | at least 45 | 71.9 | pass | build/lead/crossed_gm_loop |
| every crossing | bias_startup | start_us, slowest | at most 10 | 0.61 | pass | build/lead/crossed_bias_startup |

The miss at ff_lv_hot (fast transistors, 1.62 V, 85 C, resistors high) was the TIA's
input pair running out of drain room. It was mended at its cause, a longer input pair,
and the note on the TIA at the crossed corners has the operating points and the attempts.
After the fix the receiver reads S11 -10.19 dB and a worst gain of 28.5 dB at ff_lv_hot,
and cmfb_stability is at least 50.9 degrees at every corner and crossing (schematic,
runs build/analog2/rx_e_a, rx_e_b and tl_e). No crossed case is kept as a row of its
own in signoff/kemix.toml: a crossing needs passives opposite to the transistors, which a
row's `at` cannot set on a locked corner, and a corner added there would rerun every
locked row. The crossings stay in bench/crossed.toml, run by hand.

The noise bench was not run at the crossings.

## The Gm cell's servo trim after the trim change

The servo's trim was changed to reach a 3 sigma Gm cell imbalance of either sign (the
note on the Gm cell imbalance), and vcm was lowered to 0.46 V (the architecture notes).
gm_trim holds the cell in hold with a threshold shift of up to 24 mV on its NMOS and reads
gmo against vcm at the operating point; gm_loop gives the servo's phase margin, and
tia_loop and bias_startup were run again for the vcm change. All ran at the four
crossings on the schematic: `signoff sim bench/crossed.toml BENCH --out
build/vcm/x_BENCH` (gm_trim in build/vcm/x_gm_trim2).

| Crossing | gmo from vcm, 12 mV either way (mV) | the same, 24 mV (mV) | trim with no shift (uA) | least servo PM (deg) |
|---|---|---|---|---|
| ss_hv_cold | 4.1 | 5.4 | 12.8 | 62.3 |
| ss_lv_hot | 8.2 | 44.8, trim at its top | 17.2 | 72.4 |
| ff_lv_hot | 1.9 | 3.1 | 6.7 | 76.1 |
| ff_hv_cold | 2.8 | 120.1, trim at zero | 1.9 | 72.7 |

A 3 sigma imbalance (12 mV) stays in range at every crossing. Twice that runs the trim
to its top at ss_lv_hot and to zero at ff_hv_cold; that case is listed here and not kept
as a row. With vcm at 0.46 V the TIA keeps at least 63.8 degrees of loop margin and 51.1
degrees of CMFB margin at the crossings (ss_hv_cold for both), and the slowest bias start
is 0.53 us (ff_lv_hot).

The whole receiver on the drawn core, with the servo change and vcm at 0.46 V, at the four
crossings (`signoff sim bench/crossed.toml receiver -j 4 --out build/vcm/x_rx`):

| Crossing | S11 (dB) | worst conversion gain (dB) | least image rejection (dB) | power (mW) | vcm (V) |
|---|---|---|---|---|---|
| ss_hv_cold | -13.20 | 29.22 | 56.4 | 35.2 | 0.501 |
| ss_lv_hot | -12.51 | 28.21 | 37.1 | 33.8 | 0.456 |
| ff_lv_hot | -9.93 | 28.17 | 35.5 | 25.1 | 0.425 |
| ff_hv_cold | -12.22 | 29.72 | 36.2 | 26.8 | 0.475 |

Every crossing meets the specification's S11 and gain limits. The worst is ff_lv_hot,
where the TIA input pair has the least drain room (the architecture notes, "vcm at
0.46 V"), with 0.93 dB of S11 margin.

