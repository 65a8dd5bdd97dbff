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

 clk (2 fLO) -> lo_gen: clock gate (hold through a 2-flop synchronizer), divide-by-2 (cleared by hold),
                        AND gating, drivers -> lop0..lop3
                        four matched 8-inverter delays, AND, drivers -> los0..los3
 test_sequencer (tclk) -> hold, force0..force7 -> lo_gen and the TIAs
 bias: beta multiplier with start-up -> 20 uA to each TIA and the Gm cell, vcm
```

## Results

The core (lo_gen and both switch quads) is drawn, and CI judges every row that simulates
it on the core's extracted netlist (capacitance only); the TIAs, the Gm cell and the bias
block are schematics. The table gives the worst value at each corner from run E, the CI
of the design as it stands. NF is an estimate from .ac and .noise on time-invariant block
equivalents, because ngspice has no periodic noise analysis. The margin is the worst
corner's distance from the limit.

| Row | Limit | tt | ss | ff | Margin | Run |
|---|---|---|---|---|---|---|
| conversion_gain (dB, worst pair) | at least 24 | 29.38 | 28.50 | 29.14 | 4.50 dB | E |
| s11 at 410 MHz (dB, bare port) | at most -9 | -12.57 | -10.50 | -12.73 | 1.50 dB | E |
| s11_pad, behind the kit's analog ESD pad and 1 nH (dB, own row) | at most -9 | -12.51 | -10.42 | -12.78 | 1.42 dB | E |
| power (mW) | at most 50 at tt | 32.8 | | | 17.2 mW | E |
| function_typical, image rejection (dB, worst path) | at least 30 at tt | 45.98 | | | 16.0 dB | E |
| function_corners, image rejection (dB, worst path) | at least 25 | 45.98 | 44.50 | 40.93 | 15.9 dB | E |
| nf_dsb, estimate (dB) | at most 6 | 3.57 | 3.74 | 3.46 | 2.26 dB | E |
| nf_typical, estimate (dB, stretch) | at most 4 at tt | 3.57 | | | 0.43 dB | E |
| lo_offset, 300 to 500 MHz (deg) | 15 to 75 | 25.8 to 43.1 | 37.1 to 62.1 | 21.4 to 35.8 | 6.4 deg (ff, 300 MHz) | E |
| lo_timing, sigma of the eight pulse centres, 400 MHz LO (deg, 20 samples) | at most 0.6666 | 0.13 to 0.18 | | | 0.48 deg | E |
| lo_timing_500, the same with a 500 MHz LO (deg, 20 samples, own rows) | at most 0.6666 | 0.16 to 0.23 | 0.34 to 0.48 | 0.10 to 0.15 | 0.19 deg (ss, s90) | E |
| lo_start, releases of hold after which the LO starts, of 3, 400 and 500 MHz (20 samples, own row) | all 3 | 3 | 3 | 3 | | E |
| testmode_ratio (dB, I / Q) | at most 0.5 | 0.025 / 0.017 | 1.23 / 1.20 | 0.562 / 0.473 | unmet at ss and ff | E |
| tia_stability, least phase margin (deg) | at least 45 | 62.9 | 65.9 | 61.6 | 16.6 deg | E |
| cmfb_stability, least phase margin (deg) | at least 45 | 55.0 | 55.6 | 54.7 | 9.7 deg | E |
| servo_stability, least phase margin (deg) | at least 45 | 68.4 | 64.8 | 73.0 | 19.8 deg | E |
| bias_startup, slowest start after the ramp (us) | at most 10 | 0.39 | 0.61 | 0.26 | 9.4 us | E |
| gm_trim_offset, gmo in hold with 12 mV either way on the Gm NMOS (mV, own row) | at most 10 | 3.2 | 5.3 | 1.1 | 4.7 mV | E |
| testmode_imbalance_gmo, Gm cell imbalanced by 12 mV either way (mV, own row) | at most 30 | | 22.0 | 24.0 | 6.0 mV | E |
| testmode_imbalance_headroom, the same (V, own row) | at least 0.2 | | 0.416 | 0.423 | 0.22 V | E |
| switch_ron, one switch on at vcm (ohm, printed) | none | 8.25 | 10.46 | 7.94 | | E |
| oob_iip3 (dBm, stretch, primary / secondary path) | at least 5 at tt | 0.77 / 10.13 | | | unmet (primary) | E |
| hrr3 after the equalizer (dB, model, 20 samples) | at least 60 | 83.1 | 88.5 | 79.7 | 19.7 dB | E |
| hrr5 after the equalizer (dB, model, 20 samples) | at least 60 | 86.8 | 85.7 | 86.3 | 25.7 dB | E |
| model_agreement, worst pair (dB) | at most 0.5 | 0.370 | 0.472 | 0.288 | 0.03 dB | E |
| model_offset at 300 MHz (deg, model, own row) | 15 to 75 | 26.1 | 37.2 | 21.9 | 6.9 deg | E |
| sequencer_bench, sequencer_reset (failures, unknown outputs) | 0 | 0, 0 | | | | E |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0, at least 0 | 0, 0.459 ns, 0.106 ns | | | 0.106 ns | E |

Image rejection depends on the duty cycle and edge shape of the clock at clk: the
divider's I and Q phases change on opposite clock edges, so their spacing is the time the
clock spends above the clock buffer's threshold, which need not be vdd/2. The image
rejection rows were measured with the receiver bench's clock only, 0 to vdd with 50 ps
linear edges, high for exactly half the period at vdd/2, through 50 ohm; the project's
runs use no other clock shape.

Runs:
- E: the CI of commit cadb5b9 on a clean clone beside the project (`bash .ci/run`, empty
  HOME), `signoff run` whole on signoff/kemix.toml and signoff/core.toml (build/signoff
  of that clone). Each run's cells.spice holds the core as extracted by Magic, while
  signoff's values table and verdict lines call these runs "on the schematic"; the other
  three blocks are schematics. In run E, HRR on the primary path alone read 8.9 dB (3rd)
  and 14.1 to 14.2 dB (5th) at tt, and the equalizer changed the wanted tone's SNR by
  -5.6 to -4.2 dB for HRR3 and -2.9 to -2.2 dB for HRR5 at tt (printed stretch rows, at
  ss -1.4 to -0.4 dB and -4.5 to -3.0 dB, at ff -8.3 to -6.7 dB and -2.7 to -2.2 dB).
  The test mode's .ac readings agreed with the transient's within 0.116, 0.187 and 0.067
  dB at tt, ss and ff (ac_reading_difference_db), vcm carried 0.19, 0.26 and 0.12 mV of
  LO ripple (vcm_ripple_mv), and the blockers of the iip3 bench swung the primary TIA
  inputs by 121 mV and the secondary ones by 138 mV peak to peak, differential
  (tia_input_swing_mv). The first lop0 pulse came at most 3.90 ns after hold fell
  (lo_start's start_delay_ns, ss and 400 MHz).
- D: the CI of commit bcd8f7d, the design before the hold synchronizer, run the same way.
  The notes and signoff/pending cite its figures where they say so.
- S: `signoff sim -j 7 bench/sweep.toml receiver_sweep --corner tt,ss,ff --out
  build/sheet/sweep` on commit bcd8f7d, the design of run D, not run again since: S11 at
  ss reads -10.77, -10.68, -10.48, -10.24 and -9.90 dB at 300, 350, 400, 450 and 500 MHz
  LO (own row sweep_s11, at most -9 dB), and the worst pair's gain at ss 28.55 to 28.32
  dB.

The LO generator of run D cleared the divider through hold but gated its clock with hold
directly. A release of hold during a clock pulse could leave the divider stopped, and
with hold falling 1.0 to 1.1 ns into an 800 MHz clock 7 of 20 samples at ss never
started; on that design the lo_start row fails at ss in all 40 samples (the note on the
divider's start from hold). The hold synchronizer moved the other rows little: against
run D, gain and S11 by at most 0.02 dB, power from 32.5 to 32.8 mW, lo_offset by up to
0.2 degree, and the ranges of the LO timing sigmas by up to 0.03 degree. Image rejection,
which follows the phases' small offsets from quadrature, moved from 46.97, 37.67 and 44.32 dB to 45.98, 44.50 and
40.93 dB at tt, ss and ff, and model_agreement at ss from 0.449 to 0.472 dB. The
LO generator before run D, whose figures the CI of da12b39 gave (run C of the earlier
README), had cross-coupled latch keepers, 3/8 um latch devices and delay chains of six
2.5/5 um inverters, and missed the LO timing row at ss with a 500 MHz LO (the note on LO
timing at 500 MHz). At ff adjacent switches conduct together for up to 19 ps of each
quarter on the primary quad and 13 ps on the secondary one (the architecture notes,
"Switch body on vcm"). The drawn core's lo_offset row is judged on the extracted netlist,
and the schematic alone reads 16.97 degrees at ff and 300 MHz. The crossed supply and
temperature corners are run by hand from bench/crossed.toml and recorded in the
crossed-corner note, on the design of run D. The open items, with their reasons, are on
signoff/pending.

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
| `make test` | the pytest suite, then `signoff run` whole on each configuration in signoff/ | 52 minutes, 365 CPU minutes (run E) |
| `make pytest` | the pytest suite alone | 15 seconds |
| `make bench BENCH=noise` | one bench at tt, ss and ff (CORNERS_RUN, SAMPLES=20 for a sampled row) into build/sheet/BENCH, as the datasheet's figures are read | one bench's runs |
| `make hrr CORNER=ss` | runs the hrr bench with 20 mismatch samples at one corner (tt, ss or ff) and prints HRR3 and HRR5 before and after the equalizer for each | about 2 minutes, 13 CPU minutes |
| `make lo-mismatch` | 200 mismatch samples of the LO phases at tt, recorded by hand and not run in CI | about 20 minutes, 150 CPU minutes |
| `make sweep` | the whole receiver at 300 to 500 MHz LO at tt, ss and ff on three cores, for the datasheet's curves (not run in CI) | about an hour on this host (run S took 37 minutes on seven cores) |
| `make core` | draws the core (lo_gen and both switch quads) with Magic and the PDK's device generators into build/core/core.gds | 10 seconds |
| `make core-png` | renders the drawn core to doc/core_layout.png (generated, committed) | seconds |
| `make model` | builds the real-number model (model/kemix_model.sv) under Verilator into build/model/kemix_run | 20 seconds |
| `make sequencer` | runs the sequencer's self-checking testbench around the model (Verilator) and its reset test (Icarus) | about a minute |
| `make flow` | runs the stock OpenROAD flow (sky130hd) on the test sequencer at 8 MHz, slow and fast corners, 5% derate | about 3 minutes |

`make typical` and `make testmode` were timed on a clean clone of 060fbe5 while the hrr
bench ran on six more cores, on the faster host of the earlier runs. The lo-mismatch time
is an estimate from run D's lo_timing runs at tt and 400 MHz (about 45 s each).

## Sign-off

The project needs the `signoff` command, which judges the benches against the locked
rows in signoff/kemix.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means every failing item stands on signoff/pending with its
reason, which CI prints in full. There are two configurations: signoff/kemix.toml holds
every locked row and the project's own rows (S11 behind the RF pad and bond wire, the
servo trim's reach, the test mode with a Gm cell imbalance, the secondary offset that the
model carries, LO timing at 500 MHz at every corner, the LO's start from every release of
hold, and printed rows for the switch on-resistance, HRR on the primary path
alone and the equalizer's change of SNR), with the core taken from its layout, and signoff/core.toml holds the drawn core alone (DRC in Magic and
KLayout, LVS, extraction, and its lo_offset row). `make test` builds the core before
either runs. The planted faults are the TIA's hold-loop compensation left out
(cmfb_stability), the delay chain on s six stages short in schematic and layout
(lo_offset on the drawn core, and model_offset on the model, which it fails at ff), a
missing via on one LO line (lvs), and the test sequencer's phase counter wrapping after
six phases (sequencer_bench).

The model (model/kemix_model.sv) is real-number SystemVerilog under Verilator. Its
parameters come from three ngspice processes per run (kemix.model_blocks): the noise
bench's block analyses, the whole receiver's operating point in hold, and the whole
receiver started from that point for the test-mode states by .ac and the LO transient. The
hrr, crosscheck and model_lo benches build it with `make model`, which `make test` runs
first. The datasheet is doc/datasheet.md, with plots written by doc/plots.py.

Run E spent 3140 s (52 minutes) and 365 CPU minutes (358.7 user, 6.5 system) in `make
test` on this machine's 8 cores, and so misses the aim of 30 minutes. Of that, the 120
lo_start runs that the hold synchronizer brings cost 5415 CPU seconds (90 minutes), and
the benches that run D also ran took 16172 CPU seconds against 19052 in run D, whose host
was slower. Run D spent 2949 s and 319 CPU minutes. The CI of 9728d05 had taken 95
minutes; the note on CI time gives what was cut, and the architecture notes the CPU table
of every bench.
