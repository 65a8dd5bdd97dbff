# kemix

kemix is the receiver front end of a SKY130 software-defined radio chip. It is a
noise-cancelling, dual-path, 4-phase, 25% duty-cycle mixer-first downconverter from a
50 ohm antenna port to four differential baseband outputs, with the LO tuned from 300 to
500 MHz by dividing a 2x clock. The primary path is a passive switch quad that also sets
the input match. The secondary path is an inverter Gm cell on the RF node feeding a
second switch quad, whose LO phases lag the primary ones by a fixed inverter-chain delay.
Because the eight phases are not uniform, an off-chip MMSE equalizer can null the 3rd or
5th LO harmonic and cancel part of the primary path's noise. A production test mode
forces one switch at a time with the LO stopped, so every path's gain can be read with a
1 MHz tone at the RF port.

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

## Results

The core (lo_gen and both switch quads) is drawn, and CI judges every row that simulates
it on the core's extracted netlist (capacitance only); the TIAs, the Gm cell and the bias
block are schematics. The table gives the worst value at each corner, the extracted
figure first and the schematic one after the slash where both were run. NF is an
estimate from .ac and .noise on time-invariant block equivalents, because ngspice has no
periodic noise analysis. The margin is the worst corner's distance from the limit.

| Row | Limit | tt | ss | ff | Margin | Run |
|---|---|---|---|---|---|---|
| conversion_gain (dB, worst pair) | at least 24 | 29.27 / 29.33 | 27.74 / 28.24 | 29.23 / 29.35 | 3.74 dB | C, S |
| s11 at 410 MHz (dB) | at most -9 | -12.71 / -13.08 | -8.99 / -10.48 | -13.20 / -13.25 | -0.006 dB, unmet at ss | C, S |
| power (mW) | at most 50 at tt | 30.1 / 28.3 | 19.3 / 17.9 | 45.8 / 43.6 | 19.9 mW | C, S |
| function_typical, image rejection (dB, worst path) | at least 30 at tt | 48.27 / 39.97 | | | 18.3 dB | C, S |
| function_corners, image rejection (dB, worst path) | at least 25 | 48.27 / 39.97 | 35.50 / 39.81 | 40.20 / 50.36 | 10.5 dB | C, S |
| nf_dsb, estimate (dB) | at most 6 | 3.54 / 3.53 | 3.73 / 3.74 | 3.41 / 3.41 | 2.26 dB | N, X |
| nf_typical, estimate (dB, stretch) | at most 4 at tt | 3.54 / 3.53 | | | | N, X |
| lo_offset, 300 to 500 MHz (deg) | 15 to 75 | 24.5 to 41.0 | 35.1 to 59.5 | 19.3 to 32.3 | 4.3 deg (ff, 300 MHz) | L |
| lo_timing, sigma of the eight pulse centres (deg, 20 samples) | at most 0.6666 | 0.22 to 0.34 | | | 0.33 deg | M |
| testmode_ratio (dB, I / Q) | at most 0.5 | 0.36 / 0.40 | 2.08 / 2.19 | 0.21 / 0.10 | unmet at ss | I |
| tia_stability, least phase margin (deg) | at least 45 | 66.2 | 67.1 | 65.7 | 20.7 deg | T |
| cmfb_stability, least phase margin (deg) | at least 45 | 54.8 | 55.4 | 54.4 | 9.4 deg | T |
| servo_stability, least phase margin (deg) | at least 45 | 76.1 | 72.6 | 80.4 | 27.6 deg | T |
| bias_startup, slowest start after the ramp (us) | at most 10 | | | | 9.3 us (0.66 us) | T |
| testmode_imbalance_gmo, Gm cell imbalanced by -12 / +12 mV (mV, own row) | at most 30 | | 143.8 / 21.2 | 22.2 / 122.3 | unmet | I |
| testmode_imbalance_headroom, the same (V, own row) | at least 0.2 | | 0.54 / 0.47 | 0.48 / 0.083 | unmet | I |
| oob_iip3 (dBm, stretch, worst path) | at least 5 at tt | 1.1 | | | unmet | C |
| hrr3, hrr5, model_agreement | | not built | | | | |
| sequencer_bench, sequencer_reset, flow rows | | not built | | | | |

Runs:
- C: `signoff run signoff/kemix.toml` whole, on the drawn core, in the working tree at
  the commit before this table (build/signoff/kemix); the run was stopped after the
  receiver, lo_offset, lo_timing, tia_loop, gm_loop, bias_startup and iip3 benches.
- N: `signoff sim signoff/kemix.toml noise --corner tt --out build/lead/noise_tt` and
  `--corner ss --out build/lead/noise_ss` and `--corner tt,ff --out
  build/lead/noise_ttff`, on the drawn core (the last two with the LO deck's hold start).
- X: the noise bench on the schematic core before the phase slice was resized
  (build/analog2/nz_e).
- I: the clean-clone CI of the commit before the imbalance rows went on the pending
  list, on the drawn core (`signoff run signoff/kemix.toml` in that clone; the notes on
  the Gm cell imbalance and on the test-mode ratio).
- S: `signoff sim signoff/kemix.toml receiver --schematic --corner tt,ss,ff --out
  build/lead/rx_sch`, the same design with the core's schematic, which carries no wire
  estimates once the core is drawn.
- L: `signoff run signoff/core.toml` (build/signoff/core), the drawn core alone. The same
  row in signoff/kemix.toml reads the same netlist.
- M: `signoff sim signoff/kemix.toml lo_timing --corner tt --samples 20` on the drawn
  core (build/lead/timing20_ext); sigmas of the pulse centres 0.216 (s90) to 0.338 (p0).
- T: the schematic TIA, Gm cell and bias block with the bias block's own outputs,
  `signoff sim build/analog2/cand3.toml tia_loop gm_loop bias_startup` over the locked and
  crossed corners (build/analog2/tl_e, gl_e, bs_e); the same benches run in C.

The drawn core's lo_offset row holds only on the extracted netlist: its schematic, with
no wiring, reads 13.5 degrees at ff and 300 MHz, because the six-stage delay chains are
sized for the drawn wiring. The crossed supply and temperature corners are run by hand
from bench/crossed.toml and recorded in the crossed-corner note. The open items, with
their reasons, are on signoff/pending.

## Set-up

```
apt-get install -y make
python3 -m pip install -r requirements.txt
```

ngspice 45, Icarus Verilog and `signoff` come with the machine image. numpy, scikit-rf
(which brings scipy), matplotlib and pytest come from PyPI.

## Make targets

| Target | What it does |
|---|---|
| `make typical` | runs the whole receiver at tt (800 MHz clock, -50 dBm at 410 MHz) and writes build/typical/outputs.csv and outputs.png |
| `make testmode` | runs the test mode at tt with the sequencer in d_cosim, prints the eight readings and the derived cs magnitudes, then the RF-tone check |
| `make test` | the pytest suite, then `signoff run` whole on each configuration in signoff/ |
| `make pytest` | the pytest suite alone |
| `make lo-mismatch` | 200 mismatch samples of the LO phases at tt, recorded by hand and not run in CI |
| `make core` | draws the core (lo_gen and both switch quads) with Magic and the PDK's device generators into build/core/core.gds |
| `make core-png` | renders the drawn core to doc/core_layout.png (generated, committed) |

## Sign-off

The project needs the `signoff` command, which judges the benches against the locked
rows in signoff/kemix.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means every failing item stands on signoff/pending with its
reason, which CI prints in full. There are two configurations: signoff/kemix.toml holds
every locked row and the project's own rows (the servo trim's reach and the test mode
with a Gm cell imbalance), with the core taken
from its layout, and signoff/core.toml holds the drawn core alone (DRC in Magic and
KLayout, LVS, extraction, and its lo_offset row). `make test` builds the core before
either runs. The planted faults are the TIA's hold-loop compensation left out
(cmfb_stability), the delay chain on s four stages short in schematic and layout
(lo_offset on the drawn core), and a missing via on one LO line (lvs).

Magic, netgen and KLayout come with the machine image, like ngspice and Icarus Verilog.
A whole `make test` in the working tree took about 50 minutes of wall time on this
machine (8 cores) with other simulations sharing the cores; the core configuration took
12 minutes of it. The clean-clone time is not stated here yet.
