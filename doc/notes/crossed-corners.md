# Crossed corners

The locked corners pair slow transistors with the low supply and the cold end (ss at 1.62 V and -40 C) and fast transistors with the high supply and the hot end (ff at 1.98 V and 85 C), and they move the resistors and capacitors the same way as the transistors. The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to 85 C, so we also run the four crossings below, each with the passives at the corner opposite to the transistors.

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.98 | -40 | low |
| ss_lv_hot | ss | 1.62 | 85 | low |
| ff_lv_hot | ff | 1.62 | 85 | high |
| ff_hv_cold | ff | 1.98 | -40 | high |

The crossings have their own configuration, bench/crossed.toml. It sits outside signoff/, so CI never runs it. It lists the LO benches and the shortest benches of the other blocks (tia_loop, gm_loop, bias_startup, noise) with the specification's limits, and three rows of our own that hold adjacent LO pulses apart (gap at least 0). One command runs one bench at all four crossings, for example

```
signoff sim bench/crossed.toml tia_loop --out build/crossed/tia_loop
```

The configuration has no mismatch rows, so lo_timing runs its nominal sample only. `signoff sim` also accepts two `--at` options together (`--at vdd=1.98 --at temp=-40` with `--corner ss` gave a run at ss, 1.98 V and -40 C), but that keeps the passives of the named corner, which is why the crossings are corners of their own.

## LO generator

All figures are from the schematic with the earlier delay chains of eight 2/4 um stages (the drawn core now has six of 2.5/5 um, and these crossings have not been rerun with them), made by `signoff sim bench/crossed.toml lo_offset lo_timing --samples 0 --out build/lo/crossed`. lo_offset runs at 300, 400 and 500 MHz and lo_timing at 400 MHz. An offset is taken between the centres of a secondary pulse and its primary, and a gap from a pulse's falling crossing to the next phase's rising crossing in the same set (negative would be an overlap). The worst value is over the four phases and, for lo_offset, the three frequencies.

| Crossing | Bench | Figure | Limit | Worst | Result | Run |
|---|---|---|---|---|---|---|
| ss_hv_cold | lo_offset | offset_deg | 15 to 75 deg | 21.88 to 36.50 | pass | build/lo/crossed |
| ss_hv_cold | lo_offset | gap_primary_ps | at least 0 | 35.9 | pass | build/lo/crossed |
| ss_hv_cold | lo_offset | gap_secondary_ps | at least 0 | 48.4 | pass | build/lo/crossed |
| ss_hv_cold | lo_timing | gap_min_deg | at least 0 | 5.2 | pass | build/lo/crossed |
| ss_lv_hot | lo_offset | offset_deg | 15 to 75 deg | 32.49 to 54.23 | pass | build/lo/crossed |
| ss_lv_hot | lo_offset | gap_primary_ps | at least 0 | 40.0 | pass | build/lo/crossed |
| ss_lv_hot | lo_offset | gap_secondary_ps | at least 0 | 57.3 | pass | build/lo/crossed |
| ss_lv_hot | lo_timing | gap_min_deg | at least 0 | 5.9 | pass | build/lo/crossed |
| ff_lv_hot | lo_offset | offset_deg | 15 to 75 deg | 24.14 to 40.29 | pass | build/lo/crossed |
| ff_lv_hot | lo_offset | gap_primary_ps | at least 0 | 28.2 | pass | build/lo/crossed |
| ff_lv_hot | lo_offset | gap_secondary_ps | at least 0 | 42.3 | pass | build/lo/crossed |
| ff_lv_hot | lo_timing | gap_min_deg | at least 0 | 4.1 | pass | build/lo/crossed |
| ff_hv_cold | lo_offset | offset_deg | 15 to 75 deg | 16.96 to 28.28 | pass | build/lo/crossed |
| ff_hv_cold | lo_offset | gap_primary_ps | at least 0 | 28.7 | pass | build/lo/crossed |
| ff_hv_cold | lo_offset | gap_secondary_ps | at least 0 | 38.8 | pass | build/lo/crossed |
| ff_hv_cold | lo_timing | gap_min_deg | at least 0 | 4.2 | pass | build/lo/crossed |

The low end of the offset now comes from ff_hv_cold at 300 MHz (16.96 degrees, 13% above the limit), lower than the locked ff corner's 18.54 degrees (build/lo/offset3). Cold, fast transistors at the high supply make the shortest chain delay, and the chain has nothing in it that follows temperature the other way. The high end stays with ss: 54.23 degrees at ss_lv_hot against 54.75 at the locked ss corner, both at 500 MHz. The narrowest primary pulse at the crossings is 81.1 degrees (ss_lv_hot, 500 MHz) and the narrowest secondary pulse 78.0 degrees, both wider than at the locked ss corner (75.2 and 71.0).

If a later change to the delay chain loses the margin at ff_hv_cold, the remedy from the LO timing plan applies: take part of the delay from an inverter loaded by a res_high_po and cap_mim_m3_1 section, whose spread over the corners is smaller than a plain inverter's.

## Other blocks

tia_loop, gm_loop, bias_startup and noise have not been run at the crossings yet.
