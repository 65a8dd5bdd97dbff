# Block benches biased from the bias block

Every block bench now takes its bias current and vcm from the bias block at its corner:
tia_loop, gm_loop, bias_startup, and the noise and test-mode decks (bench/noise_blocks.sp,
bench/noise_lo.sp, bench/testmode.sp, which kemix.noise_bench and kemix.testmode fill
in). No bench has an ideal current source or an ideal vcm source left.

| Bench | Bias | Load of the block |
|---|---|---|
| tia_loop | one bias block per TIA copy, its other outputs into diodes | source resistance returned to vcm through 200 kohm, as the RF node through rbias |
| gm_loop | bias block on its own supply | one secondary TIA input through a secondary-size switch (on, off, or on with hold high) |
| bias_startup | the bias block itself | the four TIAs and the Gm cell |
| noise blocks | one bias block per block copy | switch and Gm cell returns at their own vcm through 200 kohm, AC-grounded by 1 uF |
| noise LO offset | one bias block | the switch terminations at its vcm |
| testmode | the whole receiver | the whole receiver |

## Failures met

**One vcm shared between probes.** The first version of tia_loop gave one bias block to
each four TIA copies. Every probe in that deck is driven at once, so a probe's AC drive
reached the other copies through their common vcm, and the hold-mode common-mode margin
read 253 and 320 degrees (run `--out build/analog/tl0_tt`). Each TIA copy now has its own
bias block, and the margins read 53.6 and 53.7 degrees at tt, the same as the ideal-vcm
bench gave (run `--out build/analog/tl1_tt`). The noise block deck follows the same rule.

**Inputs tied to vcm through the source resistance.** A TIA's output common mode sits a
few millivolts off vcm, and a 120 ohm path from its inputs to vcm then pulls the bias
block's 10 kohm vcm source by tens of millivolts. Every source resistance now returns to
vcm through 200 kohm, as in the receiver.

**DC block recharging in gm_loop.** The 100 nF board capacitor charges through rbias
(200 kohm, 20 ms) during the settling transient, and its current pulls vcm about 23 mV
low at the end of the 1.5 ms run. gmo_offset_mv is therefore taken against the vcm of
the same transient, not against 0.5 V.
