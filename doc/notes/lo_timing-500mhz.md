# LO timing at ss and 500 MHz

The LO timing row (each of the eight phases within 2 degrees of its mean position, as 3 sigma over 20 mismatch samples of the extracted core) names no LO frequency and no corner, so it holds from 300 to 500 MHz at tt, ss and ff. The locked rows run it at tt with the deck's default 400 MHz only. With a 500 MHz LO at ss the earlier LO generator missed it on every phase.

## The miss

The rows lo_timing_500_p0 to lo_timing_500_s270 in signoff/kemix.toml run the lo_timing deck with a 500 MHz LO at tt, ss and ff, 20 samples each, with the same sigma limit of 0.6666 degree. On the earlier generator, 20 samples at ss (`signoff sim signoff/kemix.toml lo_timing --corner ss --at flo=500000000.0 --samples 20 --out build/lo/ss500_base`, extracted core, folder not kept) gave these sigmas:

| p0 | p90 | p180 | p270 | s0 | s90 | s180 | s270 |
|---|---|---|---|---|---|---|---|
| 0.592 | 0.876 | 0.648 | 0.974 | 0.580 | 0.971 | 0.770 | 1.218 |

## Cause

The spread is each phase's own, not the clock's. At ss the divider and the phase slices run the 1 GHz clock close to their speed limit, and the narrowest pulse was 60 degrees wide at vdd/2 (widths 69 to 88 degrees on the primary phases, 60 to 81 on the secondary ones). A threshold step on a slow edge moves that edge by more picoseconds, and each picosecond is 0.18 degree at 500 MHz.

To find which devices set the spread, we put a 0 V source in series with the gate of each transistor of lo_gen on a scratch copy of the extracted core, stepped each source by its device's threshold sigma, and took the change of every phase's centre at ss and 500 MHz (the scratch folder was not kept). The largest contributions, in degrees per sigma of the device, were:

| Devices | Size (um) | Largest shift of one centre (deg) |
|---|---|---|
| Clocked latch pfets | 8 | 0.70 |
| Cross-coupled latch keepers | 0.5 / 0.7 | 0.52 |
| Phase slices and delay chain stages, secondary phases | 2.5 to 14 | about 0.42 |

The latch data devices and the clock gate and split came between the keepers and the slices. The keepers fought every latch edge, and with a threshold sigma of about 44 mV their share was nearly as large as the latch's own devices.

## Attempts

Each attempt was measured on scratch copies of the extracted netlist with the devices resized in place (20 seeds at ss and 500 MHz, the same measure as the deck, folders not kept), and the last one was then drawn and extracted.

| Attempt | Change | Largest sigma at ss, 500 MHz (deg) | Result |
|---|---|---|---|
| 1 | Keepers clocked off while their latch is transparent, latch devices doubled (6 / 16 um), clock gate and split doubled | 0.512 | met, but with 0.15 degree of margin |
| 2 | Attempt 1, delay chains of eight 5/10 um stages, NAND3, NAND2 and first driver 1.5 times | 0.410 | not kept: the pulses at ff widened by 4 degrees and adjacent ones overlapped by 5.1 degrees at vdd/2 |
| 3 | Attempt 1, eight-stage 5/10 um chains, latch nfets 7 um | 0.489 | widths restored (ss mean 77 degrees), margin still small |
| 4 | Latch nfets 9 um and pfets 21 um, keepers clocked, clock gate and split doubled, NAND2 5/6 um and first driver 5/20 um, eight-stage 5/10 um chains | 0.418 | kept and drawn |

The NAND2 and the first driver change the rising and falling paths together, so they can grow without moving the width. A wider NAND3 pfet narrows the pulses strongly. The latch nfets narrow the pulses and the latch pfets widen them, more at ff than at ss, so the two grow together to keep ff where it was while ss widens.

## Design as kept

Each latch keeper is now a clocked inverter (0.5 um nfets, 0.7 um pfets, two in series), off while its latch is transparent, so it never fights a latch edge and holds the state only while the latch is opaque. The latch devices are 9 um (nfet) and 21 um (pfet). The clock buffer's second stage is 8/18 um, the clock gate 12/16 um, and the split stages 6/14, 6/14 and 10/22 um with a 3/7 um cross-coupled pair. Each secondary delay chain has eight inverters of 5/10 um. With their wiring they give about the delay of the earlier six stages of 2.5/5 um (about 238 ps at tt) with half the threshold spread a stage. The drawn core grows to 160 by 122.7 um, and drc and lvs pass.

The figures after the change are the README's run D (the CI of the commit that made it), against run C before it:

| Figure | Run C | Run D |
|---|---|---|
| lo_timing sigma, 400 MHz, tt (deg) | 0.21 to 0.38 | 0.11 to 0.18 |
| lo_timing sigma, 500 MHz, tt / ss / ff (deg) | not run in CI (ss 0.58 to 1.22, above) | 0.14 to 0.22 / 0.33 to 0.45 / 0.09 to 0.15 |
| lo_offset, tt / ss / ff (deg) | 24.5-41.0 / 35.1-59.5 / 19.3-32.3 | 25.7-43.0 / 36.9-62.0 / 21.3-35.6 |
| S11 at ss (dB) | -9.72 | -10.49 |
| Conversion gain, worst pair, ss (dB) | 28.21 | 28.48 |
| Image rejection, worst path, ss / ff (dB) | 34.83 / 39.96 | 37.67 / 44.32 |
| Power at tt (mW) | 30.2 | 32.5 |
| model_agreement, ss (dB) | 0.422 | 0.449 |
| testmode_ratio, ss (dB, I / Q) | 1.43 / 1.58 | 1.27 / 1.16 |
| Primary switch overlap at ff, 0.8 V (ps) | 13.6 to 16.0 | 9.9 to 18.8 |
| Secondary switch gap at ff, 0.8 V (ps) | 0.5 to 3.6 | -13.1 to -2.6 (an overlap) |

The stronger latch and the sharper chain outputs widen the pulses at ff as well, so at ff the secondary switches now conduct together for up to 13 ps of each quarter, as the primary ones already did. The architecture notes ("Switch body on vcm") give why the overlap is kept. The schematic alone now meets lo_offset at ff and 300 MHz (16.97 degrees, from `signoff sim signoff/kemix.toml lo_offset --corner ff,tt,ss --at flo=300000000.0` on a scratch copy without the core's layout entry, folder not kept), because the 5/10 um stages carry their wiring with little extra delay. The LO sweep (the README's run S) reads S11 at ss from -10.77 to -9.90 dB over 300 to 500 MHz, against -10.20 to -9.01 dB before. At the crossed corners adjacent primary pulses overlap at vdd/2 at ss_lv_hot and ff_lv_hot, as they did before the change, by other amounts (the crossed-corner note).

## Bench cost

Twenty samples at three corners add 60 lo_timing runs to CI, each about 120 s at ss with the earlier deck. Both LO decks now settle for one LO period and take a 5 ps step, which brings a run at ss and 500 MHz to about 31 s in run D (the note on CI time gives what this moved).

## Delay chain fault

The planted fault now keeps XDS1 alone of the four two-stage sections on s, so sd arrives six inverter delays early. In the faults check of run D's signoff/core.toml los0 reads 13.64 degrees at ff and 300 MHz against 15, and at ss and 500 MHz los1 no longer rises in the measured period.
