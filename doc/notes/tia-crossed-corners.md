# TIA at the crossed corners

The TIA's first stage hangs three things below the tail: the input pair, the load
resistors and the sinks XMLA and XMLB. The sinks' gates are the first-stage outputs, so
the pair's drains sit at the Vgs of XMLA, and the room left to each part is

- pair: vin + Vsg(pair) - Vgs(XMLA)
- XMLA: Vgs(XMLA) - I RL

where vin is the input level (vcm within a few millivolts) and I RL the drop across a
load. The pair is pfet_01v8_lvt near weak inversion and XMLA an nfet_01v8 in moderate
inversion. Their gate voltages do not move together over the corners, and that is what
went wrong at the crossed corners.

## Cause of the loss at ff_lv_hot

The pair's Vsg falls with fast transistors and with temperature, from 0.68 V at
ss_hv_cold to 0.31 V at ff_lv_hot. XMLA's Vgs moves only from 0.74 to 0.64 V, and the
bias block's vcm falls to 0.46 V at ff_lv_hot because it follows an nfet diode and the
supply. At ff_lv_hot the pair was left 0.109 V against its 0.109 V Vdsat, its output
conductance rose to 2.47 mS against a gm of 6.1 mS, and the first-stage gain fell from
3.6 at tt to 1.75. The bias current and the loads were where they should be (the tail
carried 0.93 mA, XMLA had 0.19 V against 0.11 V). The locked ff corner sat on the same
edge (0.174 V against 0.114 V, 1.95 mS), which is why it read 23.6 dB where tt read
25.4 dB.

| Operating point (V, schematic) | tt | ss | ff | ss_hv_cold | ss_lv_hot | ff_lv_hot | ff_hv_cold |
|---|---|---|---|---|---|---|---|
| vcm from the bias block | 0.502 | 0.504 | 0.503 | 0.545 | 0.494 | 0.460 | 0.517 |
| pair Vsd / Vdsat, before | 0.301 / 0.075 | 0.423 / 0.048 | 0.174 / 0.114 | 0.508 / 0.051 | 0.264 / 0.100 | 0.109 / 0.109 | 0.338 / 0.053 |
| pair Vsd / Vdsat, after | 0.434 / 0.096 | 0.537 / 0.061 | 0.337 / 0.138 | 0.630 / 0.068 | 0.392 / 0.127 | 0.246 / 0.124 | 0.481 / 0.066 |
| pair gm / gds (mS), before | 7.59 / 0.90 | 6.18 / 0.54 | 9.06 / 1.95 | 9.39 / 0.72 | 9.16 / 1.16 | 6.08 / 2.47 | 6.56 / 0.69 |
| pair gm / gds (mS), after | 7.01 / 0.38 | 5.82 / 0.28 | 8.32 / 0.55 | 8.75 / 0.39 | 8.19 / 0.46 | 5.88 / 0.52 | 6.25 / 0.33 |
| XMLA Vds / Vdsat, before | 0.276 / 0.091 | 0.414 / 0.062 | 0.154 / 0.126 | 0.383 / 0.073 | 0.204 / 0.124 | 0.186 / 0.107 | 0.363 / 0.063 |
| XMLA Vds / Vdsat, after | 0.336 / 0.090 | 0.459 / 0.062 | 0.226 / 0.123 | 0.434 / 0.072 | 0.276 / 0.122 | 0.252 / 0.105 | 0.410 / 0.062 |
| tail Vds, after (Vdsat 0.14 to 0.23) | 0.679 | 0.365 | 0.972 | 0.609 | 0.528 | 0.734 | 0.810 |

These come from an operating-point run of one TIA with its bias block and a 250 ohm
source returned to vcm through 200 kohm, at each corner, with the corner headers of the
tia_loop runs (decks in build/analog2/op, op0_CORNER for before, op_c_CORNER for the pair
and loads of the fix with 715 ohm loads; the final 765 ohm loads take about 25 mV
more from XMLA at tt).

## Fix

The pair is now 1000/0.5 um in 10 fingers (it was 1400/0.35 um in 14). The longer
channel raises the pair's Vsg by 60 to 100 mV, which is drain room, and cuts its output
conductance by a factor of 2.4 to 4.7. The narrower width keeps the gate area at
500 um2 (490 before), so the hold-mode common-mode loop, which sees the pair's gates at
its open inputs, loses little. The loads went from 840 to 765 ohm (l from 2.4 to
2.1 um), which holds the open-loop gain near 26 dB at tt now that the pair's own
resistance counts less, and leaves XMLA 60 mV more. The hold-mode Miller capacitors
XCCP and XCCN went from 0.8 to 1.35 pF, which lifts the least hold-loop margin from
46.3 to 51.0 degrees at ss_hv_cold.

The bias block and its vcm were left as they are. A vcm that rose at the hot end would
help the pair but cost the switches gate drive at 1.62 V, and with the pair fixed the
input level stays within 3 mV of vcm at every corner. The CMFB error amplifier's lvt
pair (XMEA, XMEB) still works at the edge of saturation at ff and ff_lv_hot (0.15 V
against 0.21 V at ff_lv_hot), for the same reason as the input pair. It only lowers the
common-mode loop gain there, and every common-mode margin is above 50 degrees.

## Attempts

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | Pair 1400/0.5 um, loads 715 ohm (l 1.9) | ff_lv_hot 25.0 dB, Zbb 282 ohm at -18.8 deg; hold-mode CM margin 43.4 deg at ss_hv_cold (limit 45) | `tia_loop`, build/analog2/tl_a_tt, tl_a_x |
| 2 | Pair 1000/0.5 um, gate area as before | hold-mode CM margin 46.0 deg at ss_hv_cold | build/analog2/tl_b_x |
| 3 | As 2, XCCP/XCCN 1.35 pF | CM margin 51.0 deg at ss_hv_cold; receiver S11 -9.92 dB at ff_lv_hot but -8.998 dB at ss (Zbb 284 ohm, gain 24.9 dB) | build/analog2/tl_c, rx_c_ss, rx_c_fflh |
| 4 | As 3, loads l 2.0 | ss Zbb 279 ohm at -13.4 deg | build/analog2/tl_d_ss |
| 5 | As 3, loads l 2.1 (765 ohm), the fix | see below | build/analog2/tl_e, rx_e_a, rx_e_b |

The S11 at ss follows the primary Zbb closely: 271, 279 and 284 ohm at about -14 degrees
gave -9.23, about -9.1 and -9.00 dB. The loads of attempt 5 put ss back at 275 ohm. A
higher gain would lower Zbb further at ss but take ss_hv_cold (171 ohm) under the plan's
170 ohm, because RF and the loop gain both move with res_high_po.

## Figures before and after

tia_loop, schematic. Before: `signoff sim signoff/kemix.toml tia_loop --corner tt|ss,ff
--out build/analog/tl4_tt|tl4_ssff` and `signoff sim bench/crossed.toml tia_loop --out
build/lead/crossed_tia_loop`. After: the same bench on the fixed TIA at all seven corners,
build/analog2/tl_e.

| tia_loop | tt | ss | ff | ss_hv_cold | ss_lv_hot | ff_lv_hot | ff_hv_cold |
|---|---|---|---|---|---|---|---|
| open-loop gain (dB), before | 25.4 | 25.1 | 23.6 | 27.0 | 25.3 | 19.1 | 25.6 |
| open-loop gain (dB), after | 26.5 | 25.3 | 26.8 | 27.1 | 26.4 | 25.2 | 26.5 |
| primary Zbb (ohm, deg), before | 237, -12.5 | 271, -14.8 | 251, -14.8 | 171, -5.1 | 211, -10.2 | 426, -36.0 | 259, -14.9 |
| primary Zbb (ohm, deg), after | 223, -7.9 | 275, -12.7 | 189, -5.7 | 172, -3.4 | 194, -5.8 | 288, -16.5 | 249, -10.7 |
| tia_stability least (deg), before | 71.0 | 69.9 | 75.4 | 66.6 | 70.8 | 85.4 | 70.9 |
| tia_stability least (deg), after | 66.2 | 67.1 | 65.7 | 63.7 | 65.2 | 70.0 | 66.9 |
| cmfb_stability least (deg), before | 52.3 | 53.0 | 51.7 | 46.3 | 48.6 | 57.0 | 55.4 |
| cmfb_stability least (deg), after | 54.8 | 55.4 | 54.4 | 51.0 | 50.9 | 58.3 | 58.1 |
| primary zt_ratio, before | 0.885 | 0.838 | 0.909 | 0.944 | 0.926 | 0.699 | 0.835 |
| primary zt_ratio, after | 0.900 | 0.848 | 0.936 | 0.949 | 0.938 | 0.815 | 0.851 |
| primary noise (nV/rtHz), after (before) | 2.64 (2.51) | 2.45 (2.28) | 2.77 (2.90) | 2.05 (1.90) | 2.80 (2.66) | 3.25 (4.15) | 2.34 (2.24) |

receiver, schematic, the whole receiver with the core's schematic held at one version for
both columns (the committed lo_gen, switch quad and core, copied to build/analog2/before),
so that only the TIA differs. Before: `signoff sim build/analog2/before.toml receiver
--corner ... -j 2 --out build/analog2/rx_before`. After: the same configuration with the
fixed TIA, build/analog2/rx_e_a (ss, ff_lv_hot) and rx_e_b (the rest). The two
configurations are the crossed corners' configuration with the locked corners and the
receiver bench added.

| receiver | tt | ss | ff | ss_hv_cold | ss_lv_hot | ff_lv_hot | ff_hv_cold |
|---|---|---|---|---|---|---|---|
| S11 (dB), before | -11.69 | -9.23 | -11.16 | -13.25 | -11.09 | -6.86 | -11.45 |
| S11 (dB), after | -12.72 | -9.26 | -13.41 | -13.63 | -11.91 | -10.19 | -12.34 |
| worst conversion gain (dB), before | 28.76 | 27.79 | 27.71 | 29.05 | 27.59 | 25.03 | 29.37 |
| worst conversion gain (dB), after | 29.20 | 27.81 | 29.30 | 29.08 | 27.99 | 28.51 | 29.73 |
| least image rejection (dB), before | 39.1 | 38.6 | 47.8 | 40.7 | 41.7 | 48.2 | 32.7 |
| least image rejection (dB), after | 39.3 | 38.6 | 48.1 | 40.7 | 42.0 | 48.8 | 32.7 |
| power (mW), before | 26.9 | 16.8 | 41.6 | 31.4 | 31.6 | 22.5 | 22.9 |
| power (mW), after | 26.7 | 16.7 | 41.0 | 31.2 | 31.2 | 22.3 | 22.7 |

The other blocks' benches on the fixed TIA, schematic: gm_loop's least margin is the
same to 0.1 degree at every corner (71.9 degrees at ss_hv_cold; build/analog2/gl_before and
gl_e), bias_startup's slowest start is 0.66 us at ss (build/analog2/bs_e), and the noise
bench gives nf_dsb of 3.53, 3.74 and 3.41 dB at tt, ss and ff (build/analog2/nz_e),
against 3.39 dB at tt before (build/analog2/nz_before_tt). The smaller pair and loads
cost the primary TIA about 5% of input noise at tt.

The primary zforced_ratio, which has no row, reads 1.32 at ff_lv_hot and 1.11 at ff after
the fix (1.14 and 1.04 before), so the forced input's Zbb/2 holds less well where the
pair's Vsg is least.
