# kemix receiver front end: datasheet

kemix is the receiver front end of a SKY130 software-defined radio chip. An antenna at its
50 ohm port is downconverted by two 4-phase, 25% duty-cycle mixers to four differential
baseband pairs. The primary path is a passive switch quad at the RF node, which also sets
the input match. The secondary path is an inverter Gm cell on the RF node feeding its own
switch quad, whose LO phases lag the primary ones by a fixed inverter-chain delay. The LO
runs from 300 to 500 MHz, divided by two from a 2x clock. Because the eight phases are not
uniform, an off-chip MMSE equalizer (h = Ru^-1 cs) can null the 3rd or the 5th LO
harmonic and cancel part of the primary path's noise. A production test mode stops the
LO and forces one switch at a time, so every path's gain can be read with a 1 MHz tone at
the RF port and no RF source.

## Block diagram

```
 rf (50 ohm, DC block off chip) --+-------------------------------+
                                  |                               |
                          rbias 200 kohm to vcm             gm_cell, servo on gmo
                                  |                               | gmo
                      switch_quad (primary, lop0..3)   switch_quad (secondary, los0..3)
                          |              |                  |              |
                        tia I          tia Q              tia I          tia Q
                     bbpi_p/n       bbpq_p/n           bbsi_p/n       bbsq_p/n

 clk (2 fLO) -> lo_gen: clock gate, divide-by-2 (cleared by hold), AND gating, drivers -> lop0..lop3
                        four matched 6-inverter delays, AND, drivers -> los0..los3
 test_sequencer (tclk) -> hold, force0..force7 -> lo_gen and the TIAs
 bias: beta multiplier with start-up -> 20 uA to each TIA and the Gm cell, vcm
```

The core (lo_gen and both switch quads) is drawn; its layout is below. The TIAs, the Gm
cell and the bias block are schematics.

![Drawn core: lo_gen and both switch quads, 160 x 112 um](core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf | input | antenna, 50 ohm, DC-blocked off chip; sits at vcm through 200 kohm |
| clk | input | LO clock at twice the LO frequency (600 MHz to 1 GHz), CMOS levels |
| hold | input | test mode: stops the divider, holds every normal phase low, sets the TIAs' test-mode common-mode loop |
| force0 .. force7 | input | test mode: closes one switch (p0, p90, p180, p270, s0, s90, s180, s270); at most one high |
| bbpi_p, bbpi_n | output | primary path, I pair (switches p0 and p180) |
| bbpq_p, bbpq_n | output | primary path, Q pair (p90 and p270) |
| bbsi_p, bbsi_n | output | secondary path, I pair (s0 and s180) |
| bbsq_p, bbsq_n | output | secondary path, Q pair (s90 and s270) |
| vdd, vss | supply | 1.62 to 1.98 V |

The test sequencer (rtl/test_sequencer.sv) drives hold and force0 to force7 from its own
clock (tclk, 8 MHz): hold rises, 8 cycles settle, then each switch is forced for 24 cycles
(3 us) with 2 idle cycles between, in the order above, and done rises.

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.62 to 1.98 V (1.8 V typical) |
| temperature | -40 to 85 C (27 C typical) |
| LO frequency | 300 to 500 MHz |
| IF | 10 MHz in the rows below; a tone above the LO lands at -10 MHz in I+jQ |
| corners judged | tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low) |
| test tone | 1 MHz, -60 dBm available |

## Performance

Every row of the specification and the project's own rows, with the worst value at each
corner. E is the receiver with the core extracted from its layout (capacitance only) and
the TIAs, Gm cell and bias block as schematics; M is the real-number model with
parameters from block simulations of that netlist; L is logic simulation or the stock
flow. NF is an estimate from .noise on a time-invariant equivalent, with both paths
combined by the model's weights, because ngspice has no periodic noise analysis. The
margin is the worst corner's distance from the limit.

| Row | Limit | tt | ss | ff | Margin | Source | Run |
|---|---|---|---|---|---|---|---|
| conversion_gain, worst pair (dB) | at least 24 | 29.30 | 27.96 | 29.11 | 3.96 dB | E | N |
| s11 at 410 MHz (dB) | at most -9 | -12.68 | -9.36 | -13.01 | 0.36 dB | E | N |
| power (mW) | at most 50 at tt | 30.1 | 19.3 | 45.7 | 19.9 mW | E | N |
| function_typical, image rejection (dB) | at least 30 at tt | 47.8 | | | 17.8 dB | E | N |
| function_corners, image rejection (dB) | at least 25 | 47.8 | 35.2 | 40.1 | 10.2 dB | E | N |
| nf_dsb, estimate (dB) | at most 6 | 3.53 | 3.71 | 3.41 | 2.29 dB | E | N |
| nf_typical, estimate (dB, stretch) | at most 4 at tt | 3.53 | | | 0.47 dB | E | N |
| lo_offset, 300 to 500 MHz (deg) | 15 to 75 | 24.5 to 41.0 | 35.1 to 59.5 | 19.3 to 32.3 | 4.3 deg | E | N |
| lo_timing, sigma of the eight phases (deg, 20 samples) | at most 0.6666 | 0.19 to 0.37 | | | 0.30 deg | E | N |
| hrr3 after the equalizer (dB, 20 samples) | at least 60 | 79.2 | 89.9 | 70.7 | 10.7 dB | M | H |
| hrr5 after the equalizer (dB, 20 samples) | at least 60 | 88.3 | 89.1 | 87.3 | 27.3 dB | M | H |
| testmode_ratio (dB, I / Q) | at most 0.5 | 0.27 / 0.32 | 1.81 / 1.94 | 0.06 / 0.17 | unmet at ss | E | N |
| model_agreement, worst pair (dB) | at most 0.5 | 0.310 | 0.356 | 0.211 | 0.14 dB | M against E | N |
| tia_stability, least phase margin (deg) | at least 45 | 66.3 | 67.2 | 66.2 | 21.2 deg | schematic TIA | N |
| cmfb_stability, least phase margin (deg) | at least 45 | 55.0 | 55.6 | 54.7 | 9.7 deg | schematic TIA | N |
| servo_stability, least phase margin (deg) | at least 45 | 68.4 | 64.8 | 73.0 | 19.8 deg | schematic Gm cell | N |
| bias_startup, slowest start (us) | at most 10 | 0.39 | 0.61 | 0.26 | 9.4 us | schematic bias | N |
| oob_iip3, primary / secondary (dBm, stretch) | at least 5 at tt | 0.97 / 8.27 | | | unmet (primary) | E | N |
| sequencer_bench, failures | 0 | 0 | | | | L | N |
| sequencer_reset, unknown outputs | 0 | 0 | | | | L | N |
| flow_violations | 0 | 0 | | | | L | N |
| flow_slack_slow (ns) | at least 0 | 0.459 | | | 0.459 ns | L | N |
| flow_slack_fast (ns) | at least 0 | 0.106 | | | 0.106 ns | L | N |
| gm_trim_offset (mV, own row) | at most 10 | 3.2 | 5.3 | 1.1 | 4.7 mV | schematic Gm cell | N |
| testmode_imbalance_gmo, -12 / +12 mV (mV, own row) | at most 30 | | 21.5 / 19.7 | 24.1 / 22.8 | 5.9 mV | E | N |
| testmode_imbalance_headroom (V, own row) | at least 0.2 | | 0.425 / 0.417 | 0.426 / 0.423 | 0.22 V | E | N |
| model_offset at 300 MHz (deg, own row) | 15 to 75 | 25.0 | 35.2 | 19.8 | 4.8 deg | M from E | N |

Run N is the CI of commit 4811b6a on a clean clone (`bash .ci/run`, `signoff run
signoff/kemix.toml` whole, build/signoff/kemix). Run H is the hrr bench alone on commit
060fbe5, whose block copies draw their mismatch from a seed of their own (`signoff sim
-j 6 signoff/kemix.toml hrr --corner tt,ss,ff --samples 20 --out build/final/hrr`). In
run H, HRR on the primary path alone read 8.2 to 8.3 dB for the 3rd harmonic and 14.3
to 14.4 dB for the 5th at tt, and the equalizer changed the wanted tone's SNR by -9.0 to
-6.0 dB for HRR3 and -1.7 to -1.3 dB for HRR5 at tt, -0.3 to +0.6 dB and +0.2 to +0.6 dB
at ss, and -14.0 to -10.7 dB and -1.9 to -1.5 dB at ff. In run N the test mode's readings
by .ac of each forced state agreed with the transient's within 0.110, 0.172 and 0.070 dB
at tt, ss and ff.

Each figure can be read again with one command, which writes its runs under build/:

| Rows | Command | Folder |
|---|---|---|
| every row, as CI judges them | `make test` | build/signoff/kemix, build/signoff/core |
| conversion_gain, s11, power, image rejection | `make bench BENCH=receiver` | build/sheet/receiver |
| the same at tt, with the outputs as CSV and a plot | `make typical` | build/signoff/kemix.sim.receiver, build/typical |
| nf_dsb, nf_typical | `make bench BENCH=noise` | build/sheet/noise |
| lo_offset | `make bench BENCH=lo_offset` | build/sheet/lo_offset |
| lo_timing | `make bench BENCH=lo_timing CORNERS_RUN=tt SAMPLES=20` | build/sheet/lo_timing |
| hrr3, hrr5 and the printed HRR rows | `make hrr CORNER=tt` (ss, ff) | build/hrr/tt (ss, ff) |
| testmode_ratio | `make bench BENCH=testmode` | build/sheet/testmode |
| model_agreement | `make bench BENCH=crosscheck` | build/sheet/crosscheck |
| tia_stability, cmfb_stability | `make bench BENCH=tia_loop` | build/sheet/tia_loop |
| servo_stability | `make bench BENCH=gm_loop` | build/sheet/gm_loop |
| bias_startup | `make bench BENCH=bias_startup` | build/sheet/bias_startup |
| oob_iip3 | `make bench BENCH=iip3 CORNERS_RUN=tt` | build/sheet/iip3 |
| sequencer_bench, sequencer_reset | `make sequencer` | build/sequencer |
| flow_violations, flow_slack_slow, flow_slack_fast | `make flow` | build/flow |
| gm_trim_offset | `make bench BENCH=gm_trim` | build/sheet/gm_trim |
| testmode_imbalance_gmo, testmode_imbalance_headroom | `make bench BENCH=testmode_imbalance CORNERS_RUN=ss,ff` | build/sheet/testmode_imbalance |
| model_offset | `make bench BENCH=model_lo` | build/sheet/model_lo |

## Curves

Gain of the worst pair and S11 against the LO frequency, with the RF tone 10 MHz above
the LO (extracted core, `make sweep`, build/sheet/sweep). S11 at ss misses -9 dB above
450 MHz (-8.99 dB at 450 MHz, -8.65 dB at 500 MHz); the specification judges it with a
400 MHz LO only.

![Gain and S11 against LO frequency](lo_sweep.png)

The noise figure at each corner, an estimate from .noise on time-invariant block
equivalents with both paths combined by the model's noise-only weights, and the primary
path alone (build/sheet/noise).

![NF against corner](noise_figure.png)

The spread of each LO phase's position over 20 mismatch samples of the extracted core at
tt, against the bound of 2 degrees at 3 sigma (build/sheet/lo_timing).

![LO phase sigma](lo_phase_sigma.png)

HRR3 and HRR5 over the 20 mismatch samples at each corner, after the equalizer, and on
the primary path alone (model, run H).

![HRR before and after the equalizer](hrr.png)

The plots are written by doc/plots.py from the runs' values.csv.

