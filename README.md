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
| conversion_gain (dB, worst pair) | at least 24 | 29.30 / 29.35 | 27.96 / 28.41 | 29.11 / 29.22 | 3.96 dB | N, S |
| s11 at 410 MHz (dB) | at most -9 | -12.68 / -13.02 | -9.36 / -10.78 | -13.01 / -13.08 | 0.36 dB | N, S |
| power (mW) | at most 50 at tt | 30.1 / 28.3 | 19.3 / 17.9 | 45.7 / 43.5 | 19.9 mW | N, S |
| function_typical, image rejection (dB, worst path) | at least 30 at tt | 47.76 / 39.74 | | | 17.8 dB | N, S |
| function_corners, image rejection (dB, worst path) | at least 25 | 47.76 / 39.74 | 35.20 / 39.55 | 40.14 / 50.15 | 10.2 dB | N, S |
| nf_dsb, estimate (dB) | at most 6 | 3.53 / 3.48 | 3.71 / 3.69 | 3.41 / 3.37 | 2.29 dB | N, S |
| nf_typical, estimate (dB, stretch) | at most 4 at tt | 3.53 / 3.48 | | | 0.47 dB | N, S |
| lo_offset, 300 to 500 MHz (deg) | 15 to 75 | 24.5 to 41.0 | 35.1 to 59.5 | 19.3 to 32.3 | 4.3 deg (ff, 300 MHz) | N, L |
| lo_timing, sigma of the eight pulse centres (deg, 20 samples) | at most 0.6666 | 0.19 to 0.37 | | | 0.30 deg | N |
| testmode_ratio (dB, I / Q) | at most 0.5 | 0.27 / 0.32 | 1.81 / 1.94 | 0.06 / 0.17 | unmet at ss | N |
| tia_stability, least phase margin (deg) | at least 45 | 66.3 | 67.2 | 66.2 | 21.2 deg | N |
| cmfb_stability, least phase margin (deg) | at least 45 | 55.0 | 55.6 | 54.7 | 9.7 deg | N |
| servo_stability, least phase margin (deg) | at least 45 | 68.4 | 64.8 | 73.0 | 19.8 deg | N |
| bias_startup, slowest start after the ramp (us) | at most 10 | 0.39 | 0.61 | 0.26 | 9.4 us | N |
| gm_trim_offset, gmo in hold with 12 mV either way on the Gm NMOS (mV, own row) | at most 10 | 3.2 | 5.3 | 1.1 | 4.7 mV | N |
| testmode_imbalance_gmo, Gm cell imbalanced by -12 / +12 mV (mV, own row) | at most 30 | | 21.5 / 19.7 | 24.1 / 22.8 | 5.9 mV | N |
| testmode_imbalance_headroom, the same (V, own row) | at least 0.2 | | 0.425 / 0.417 | 0.426 / 0.423 | 0.22 V | N |
| oob_iip3 (dBm, stretch, primary / secondary path) | at least 5 at tt | 0.97 / 8.27 | | | unmet (primary) | N |
| hrr3 after the equalizer (dB, model, 20 samples) | at least 60 | 79.2 | 89.9 | 70.7 | 10.7 dB | H |
| hrr5 after the equalizer (dB, model, 20 samples) | at least 60 | 88.3 | 89.1 | 87.3 | 27.3 dB | H |
| model_agreement, worst pair (dB) | at most 0.5 | 0.310 | 0.356 | 0.211 | 0.14 dB | N |
| model_offset at 300 MHz (deg, model, own row) | 15 to 75 | 25.0 | 35.2 | 19.8 | 4.8 deg | N |
| sequencer_bench, sequencer_reset (failures, unknown outputs) | 0 | 0, 0 | | | | N |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0, at least 0 | 0, 0.459 ns, 0.106 ns | | | 0.106 ns | N |

Runs:
- N: the CI of commit 4811b6a on a clean clone beside the project (`bash .ci/run`,
  empty HOME), `signoff run signoff/kemix.toml` whole (build/signoff/kemix of that clone).
  Each run's cells.spice holds the core as extracted by Magic, while signoff's values
  table and verdict lines call these runs "on the schematic"; the other three blocks are
  schematics. Every row read the same figures as the CI of 9728d05 within their printed
  precision, except testmode_imbalance_gmo at ss (21.6 / 19.8 mV before) and the hrr
  rows; the note on CI time gives both figures and the causes.
- H: the hrr bench alone on commit 060fbe5, whose block copies draw from a seed of their
  own: `signoff sim -j 6 signoff/kemix.toml hrr --corner tt,ss,ff --samples 20 --out
  build/final/hrr`. The rest of the design is that of run N.
- S: commit 9e35491 with the core's schematic, which carries no wire estimates once the
  core is drawn: `signoff sim signoff/kemix.toml receiver --schematic --corner tt,ss,ff
  --out build/sch/rx` and `noise --schematic ... --out build/sch/noise`.
- L: `signoff run signoff/core.toml` in the CI of run N (build/signoff/core), the drawn
  core alone, which reads the same lo_offset figures.
- In run H, HRR on the primary path alone read 8.2 to 8.3 dB (3rd) and 14.3 to 14.4 dB
  (5th) at tt, and the equalizer changed the wanted tone's SNR by -9.0 to -6.0 dB for
  HRR3 and -1.7 to -1.3 dB for HRR5 at tt (printed stretch rows, now at every corner:
  at ss -0.3 to +0.6 dB and +0.2 to +0.6 dB, at ff -14.0 to -10.7 dB and -1.9 to -1.5 dB).
  In run N the test mode's .ac readings agreed with the transient's within 0.110, 0.172
  and 0.070 dB at tt, ss and ff (ac_reading_difference_db).

The drawn core's lo_offset row holds only on the extracted netlist: its schematic, with
no wiring, reads 13.5 degrees at ff and 300 MHz, because the six-stage delay chains are
sized for the drawn wiring. The crossed supply and temperature corners are run by hand
from bench/crossed.toml and recorded in the crossed-corner note. The open items, with
their reasons, are on signoff/pending.

## Set-up

```
apt-get install -y make
python3 -m pip install -r requirements.txt
export PDK_ROOT=/opt/pdk      # the folder that holds sky130A
```

Every simulation target draws the core first (`make core`), which needs Magic and the
SKY130 PDK's sky130A under PDK_ROOT; it stops with a plain message when either is
missing. ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Verilator 5, Yosys, OpenROAD
with OpenROAD-flow-scripts ($FLOW_HOME) and `signoff` come with the machine image. numpy,
scikit-rf (which brings scipy), matplotlib and pytest come from PyPI.

## Make targets

The times are wall-clock on this machine's 8 cores, on a clean clone, with the core built
by the target itself; the CPU times of every bench are in the architecture notes.

| Target | What it does | Time |
|---|---|---|
| `make typical` | runs the whole receiver at tt (800 MHz clock, -50 dBm at 410 MHz) and writes build/typical/outputs.csv (uniform 10 ps step, the eight outputs and the four differential pairs) and outputs.png (the measured window shaded, each path's gain and image rejection) | 4.3 minutes |
| `make testmode` | runs the test mode at tt with the sequencer in d_cosim, prints the eight readings and the derived cs magnitudes, then the RF-tone check | 6.8 minutes |
| `make test` | the pytest suite, then `signoff run` whole on each configuration in signoff/ | 21 minutes, 138 CPU minutes |
| `make pytest` | the pytest suite alone | 15 seconds |
| `make bench BENCH=noise` | one bench at tt, ss and ff (CORNERS_RUN, SAMPLES=20 for a sampled row) into build/sheet/BENCH, as the datasheet's figures are read | one bench's runs |
| `make hrr CORNER=ss` | runs the hrr bench with 20 mismatch samples at one corner (tt, ss or ff) and prints HRR3 and HRR5 before and after the equalizer for each | about 2 minutes, 13 CPU minutes |
| `make lo-mismatch` | 200 mismatch samples of the LO phases at tt, recorded by hand and not run in CI | about 20 minutes, 150 CPU minutes |
| `make sweep` | the whole receiver at 300 to 500 MHz LO at tt, ss and ff on three cores, for the datasheet's curves (not run in CI) | about 20 minutes |
| `make core` | draws the core (lo_gen and both switch quads) with Magic and the PDK's device generators into build/core/core.gds | 10 seconds |
| `make core-png` | renders the drawn core to doc/core_layout.png (generated, committed) | seconds |
| `make model` | builds the real-number model (model/kemix_model.sv) under Verilator into build/model/kemix_run | 20 seconds |
| `make sequencer` | runs the sequencer's self-checking testbench around the model (Verilator) and its reset test (Icarus) | about a minute |
| `make flow` | runs the stock OpenROAD flow (sky130hd) on the test sequencer at 8 MHz, slow and fast corners, 5% derate | about 3 minutes |

`make typical` and `make testmode` were timed on a clean clone of 060fbe5 while the hrr
bench ran on six more cores. The sweep and lo-mismatch times are estimates from their
runs' CPU (15 receiver transients of 190 to 270 s on three cores, 200 samples of about
45 s).

## Sign-off

The project needs the `signoff` command, which judges the benches against the locked
rows in signoff/kemix.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means every failing item stands on signoff/pending with its
reason, which CI prints in full. There are two configurations: signoff/kemix.toml holds
every locked row and the project's own rows (the servo trim's reach, the test mode
with a Gm cell imbalance, the secondary offset that the model carries, and printed
stretch rows for HRR on the primary path alone and the equalizer's change of SNR), with
the core taken
from its layout, and signoff/core.toml holds the drawn core alone (DRC in Magic and
KLayout, LVS, extraction, and its lo_offset row). `make test` builds the core before
either runs. The planted faults are the TIA's hold-loop compensation left out
(cmfb_stability), the delay chain on s four stages short in schematic and layout
(lo_offset on the drawn core, and model_offset on the model, which it fails at ff), a
missing via on one LO line (lvs), and the test sequencer's phase counter wrapping after
six phases (sequencer_bench).

The model (model/kemix_model.sv) is real-number SystemVerilog under Verilator. Its
parameters come from three ngspice processes per run (kemix.model_blocks): the noise
bench's block analyses, the whole receiver's operating point in hold, and the whole
receiver started from that point for the test-mode states by .ac and the LO transient. The
hrr, crosscheck and model_lo benches build it with `make model`, which `make test` runs
first. The datasheet is doc/datasheet.md, with plots written by doc/plots.py.

On a clean clone of commit 4811b6a, with little else running (a two-sample hrr check for
half a minute), `bash .ci/run` spent 1255 s (21 minutes) and 138 CPU minutes in `make
test` on this machine's 8 cores: about 5 minutes for the model, the core, pytest and
signoff/core.toml with its two layout faults, 15 minutes for the rows of
signoff/kemix.toml and 1 minute for its three faults. On a 2-core machine that is about
70 minutes of work for each core, an estimate that was not run. The clean-clone CI of
0ef65a8, the last change to code, spent 1237 s (21 minutes) and 136 CPU minutes in
`make test`, and every value in its values table equalled that of run N, or of run H
for the hrr rows. The CI of 9728d05 had taken 95 minutes;
the note on CI time gives what was cut and the figures before and after, and the
architecture notes the CPU table of every bench.
