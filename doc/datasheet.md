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

 clk (2 fLO) -> lo_gen: clock gate (hold through a 2-flop synchronizer), divide-by-2 (cleared by hold),
                        AND gating, drivers -> lop0..lop3
                        four matched 8-inverter delays, AND, drivers -> los0..los3
 test_sequencer (tclk) -> hold, force0..force7 -> lo_gen and the TIAs
 bias: beta multiplier with start-up -> 20 uA to each TIA and the Gm cell, vcm
```

The core (lo_gen and both switch quads) is drawn; its layout is below. The TIAs, the Gm
cell and the bias block are schematics.

![Drawn core: lo_gen and both switch quads, 160 x 123 um](core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf | input | antenna, 50 ohm, DC-blocked off chip; sits at vcm through 200 kohm; meant for the kit's analog ESD pad (sky130_ef_io__analog_esd_pad) |
| clk | input | LO clock at twice the LO frequency (600 MHz to 1 GHz), CMOS levels, 50% duty cycle; its shape sets part of the image rejection (Performance) |
| hold | input | test mode: stops the divider, holds every normal phase low, sets the TIAs' test-mode common-mode loop; asynchronous to clk |
| force0 .. force7 | input | test mode: closes one switch (p0, p90, p180, p270, s0, s90, s180, s270); at most one high |
| bbpi_p, bbpi_n | output | primary path, I pair (switches p0 and p180) |
| bbpq_p, bbpq_n | output | primary path, Q pair (p90 and p270) |
| bbsi_p, bbsi_n | output | secondary path, I pair (s0 and s180) |
| bbsq_p, bbsq_n | output | secondary path, Q pair (s90 and s270) |
| vdd, vss | supply | 1.62 to 1.98 V |

The switch quads sit in isolated p-wells held at vcm through an on-chip 100 kohm and
5 pF filter, and the Gm cell's two gates, which follow the RF pin through 4 pF, carry off
MOS clamps to either rail behind the pad's ESD diodes.

hold may rise and fall at any point of the clk period, and must stay high for at least 2
clk periods. Its rise stops the divider's clock within a fraction of a period. After it
falls, a two-flip-flop synchronizer opens the clock gate on a falling clk edge, so every
clock pulse reaches the divider whole. lop3 and los3 are high from hold's fall until the
divider's first clock pulse, and lop0 follows. The first lop0 pulse came at most 3.90 ns after
hold fell at 400 and 500 MHz over every corner and sample (lo_start, run E), and 4.92 ns
at 300 MHz (by hand, the note on the divider's start from hold). The divider's state at
power-up is not defined, so hold must be high once, for at least 2 clk periods, before
the LO is first used. The test sequencer raises hold only while test_en is high.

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
| conversion_gain, worst pair (dB) | at least 24 | 29.38 | 28.50 | 29.14 | 4.50 dB | E | E |
| s11 at 410 MHz, bare port (dB) | at most -9 | -12.57 | -10.50 | -12.73 | 1.50 dB | E | E |
| s11_pad, behind the analog ESD pad and 1 nH (dB, own row) | at most -9 | -12.51 | -10.42 | -12.78 | 1.42 dB | E | E |
| power (mW) | at most 50 at tt | 32.8 | | | 17.2 mW | E | E |
| function_typical, image rejection (dB) | at least 30 at tt | 46.0 | | | 16.0 dB | E | E |
| function_corners, image rejection (dB) | at least 25 | 46.0 | 44.5 | 40.9 | 15.9 dB | E | E |
| nf_dsb, estimate (dB) | at most 6 | 3.57 | 3.74 | 3.46 | 2.26 dB | E | E |
| nf_typical, estimate (dB, stretch) | at most 4 at tt | 3.57 | | | 0.43 dB | E | E |
| lo_offset, 300 to 500 MHz (deg) | 15 to 75 | 25.8 to 43.1 | 37.1 to 62.1 | 21.4 to 35.8 | 6.4 deg | E | E |
| lo_timing, sigma of the eight phases, 400 MHz LO (deg, 20 samples) | at most 0.6666 | 0.13 to 0.18 | | | 0.48 deg | E | E |
| lo_timing_500, the same with a 500 MHz LO (deg, 20 samples, own rows) | at most 0.6666 | 0.16 to 0.23 | 0.34 to 0.48 | 0.10 to 0.15 | 0.19 deg | E | E |
| lo_start, releases of hold after which the LO starts, of 3, 400 and 500 MHz (20 samples, own row) | all 3 | 3 | 3 | 3 | | E | E |
| hrr3 after the equalizer (dB, 20 samples) | at least 60 | 83.1 | 88.5 | 79.7 | 19.7 dB | M | E |
| hrr5 after the equalizer (dB, 20 samples) | at least 60 | 86.8 | 85.7 | 86.3 | 25.7 dB | M | E |
| testmode_ratio (dB, I / Q) | at most 0.5 | 0.025 / 0.017 | 1.23 / 1.20 | 0.562 / 0.473 | unmet at ss and ff | E | E |
| model_agreement, worst pair (dB) | at most 0.5 | 0.370 | 0.472 | 0.288 | 0.03 dB | M against E | E |
| tia_stability, least phase margin (deg) | at least 45 | 62.9 | 65.9 | 61.6 | 16.6 deg | schematic TIA | E |
| cmfb_stability, least phase margin (deg) | at least 45 | 55.0 | 55.6 | 54.7 | 9.7 deg | schematic TIA | E |
| servo_stability, least phase margin (deg) | at least 45 | 68.4 | 64.8 | 73.0 | 19.8 deg | schematic Gm cell | E |
| bias_startup, slowest start (us) | at most 10 | 0.39 | 0.61 | 0.26 | 9.4 us | schematic bias | E |
| oob_iip3, primary / secondary (dBm, stretch) | at least 5 at tt | 0.77 / 10.13 | | | unmet (primary) | E | E |
| sequencer_bench, failures | 0 | 0 | | | | L | E |
| sequencer_reset, unknown outputs | 0 | 0 | | | | L | E |
| flow_violations | 0 | 0 | | | | L | E |
| flow_slack_slow (ns) | at least 0 | 0.459 | | | 0.459 ns | L | E |
| flow_slack_fast (ns) | at least 0 | 0.106 | | | 0.106 ns | L | E |
| gm_trim_offset (mV, own row) | at most 10 | 3.2 | 5.3 | 1.1 | 4.7 mV | schematic Gm cell | E |
| testmode_imbalance_gmo, either sign (mV, own row) | at most 30 | | 22.0 | 24.0 | 6.0 mV | E | E |
| testmode_imbalance_headroom (V, own row) | at least 0.2 | | 0.416 | 0.423 | 0.22 V | E | E |
| model_offset at 300 MHz (deg, own row) | 15 to 75 | 26.1 | 37.2 | 21.9 | 6.9 deg | M from E | E |
| switch_ron, one switch on at vcm (ohm, printed) | none | 8.25 | 10.46 | 7.94 | | schematic switch | E |

Run E is the CI of commit cadb5b9 on a clean clone (`bash .ci/run`, `signoff run
signoff/kemix.toml` whole, build/signoff/kemix). In run E, HRR on the primary path alone
read 8.9 dB for the 3rd harmonic and 14.1 to 14.2 dB for the 5th at tt, and the equalizer
changed the wanted tone's SNR by -5.6 to -4.2 dB for HRR3 and -2.9 to -2.2 dB for HRR5
at tt, -1.4 to -0.4 dB and -4.5 to -3.0 dB at ss, and -8.3 to -6.7 dB and -2.7 to -2.2
dB at ff. The test mode's readings by .ac of each forced state agreed with the
transient's within 0.116, 0.187 and 0.067 dB at tt, ss and ff. Run D is the CI of commit
bcd8f7d, the design before the hold synchronizer. The S11 behind the pad
leaves out the pad's metal-5 plate, about 0.15 pF, which can move it by a few tenths of
a decibel either way (the note on S11 at ss).

Image rejection depends on the duty cycle and edge shape of the clock at clk: the
divider's I and Q phases change on opposite clock edges, so their spacing is the time the
clock spends above the clock buffer's threshold, which need not be vdd/2. The image
rejection rows were measured with one clock only, 0 to vdd with 50 ps linear edges, high
for exactly half the period at vdd/2, through 50 ohm; no other clock shape was run.

Each figure can be read again with one command, which writes its runs under build/:

| Rows | Command | Folder |
|---|---|---|
| every row, as CI judges them | `make test` | build/signoff/kemix, build/signoff/core |
| conversion_gain, s11, power, image rejection | `make bench BENCH=receiver` | build/sheet/receiver |
| s11_pad | `make bench BENCH=receiver_pad` | build/sheet/receiver_pad |
| switch_ron | `make bench BENCH=switch_ron` | build/sheet/switch_ron |
| the same at tt, with the outputs as CSV and a plot | `make typical` | build/signoff/kemix.sim.receiver, build/typical |
| nf_dsb, nf_typical | `make bench BENCH=noise` | build/sheet/noise |
| lo_offset | `make bench BENCH=lo_offset` | build/sheet/lo_offset |
| lo_timing | `make bench BENCH=lo_timing CORNERS_RUN=tt SAMPLES=20` | build/sheet/lo_timing |
| lo_start | `signoff sim signoff/kemix.toml lo_start --corner tt,ss,ff --at flo=400e6,500e6 --samples 20 --out build/sheet/lo_start` | build/sheet/lo_start |
| lo_timing_500 | `signoff sim signoff/kemix.toml lo_timing --corner tt,ss,ff --at flo=500000000.0 --samples 20 --out build/sheet/lo_timing_500` | build/sheet/lo_timing_500 |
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
the LO (extracted core, `signoff sim -j 7 bench/sweep.toml receiver_sweep --corner
tt,ss,ff --out build/sheet/sweep`, on the design of run D, before the hold synchronizer,
not run again since). S11 at ss reads -9.90 dB at
500 MHz, the band's worst, against the -9 dB of the project's own row; the specification
judges S11 with a 400 MHz LO only.

![Gain and S11 against LO frequency](lo_sweep.png)

The noise figure at each corner, an estimate from .noise on time-invariant block
equivalents with both paths combined by the model's noise-only weights, and the primary
path alone (`signoff sim -j 1 bench/sweep.toml noise --corner tt,ss,ff --out
build/sheet/noise`, on the design of run D, before the hold synchronizer; run E gives the
same nf_dsb to 0.01 dB).

![NF against corner](noise_figure.png)

The spread of each LO phase's position over 20 mismatch samples of the extracted core,
against the bound of 2 degrees at 3 sigma, with a 400 MHz LO at tt and a 500 MHz LO at
each corner (run E, its values and netlist headings copied into build/runE).

![LO phase sigma](lo_phase_sigma.png)

HRR3 and HRR5 over the 20 mismatch samples at each corner, after the equalizer, and on
the primary path alone (model, run E, copied into build/runE).

![HRR before and after the equalizer](hrr.png)

The plots are written by doc/plots.py from the runs' values.csv.
