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

 clk (2 fLO) -> lo_gen: clock gate, divide-by-2, AND gating, drivers -> lop0..lop3
                        four matched 8-inverter delays, AND, drivers -> los0..los3
 test_sequencer (tclk) -> hold, force0..force7 -> lo_gen and the TIAs
 bias: beta multiplier with start-up -> 20 uA to each TIA and the Gm cell, vcm
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the runs named
in the last column. NF is an estimate from .ac and .noise on time-invariant block
equivalents, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| conversion_gain (dB, worst pair) | at least 24 | 28.7 | 27.8 | 26.8 | R |
| s11 at 410 MHz (dB) | at most -9 | -11.2 | -9.08 | -9.9 | R |
| power (mW) | at most 50 at tt | 27.0 | 16.9 | 41.7 | R |
| function_typical, image rejection (dB, worst path) | at least 30 at tt | 39.0 | | | R |
| function_corners, image rejection (dB, worst path) | at least 25 | 39.0 | 38.5 | 48.4 | R |
| nf_dsb, estimate (dB) | at most 6 | 3.40 | 3.33 | 3.70 | F |
| nf_typical, estimate (dB, stretch) | at most 4 at tt | 3.40 | | | F |
| lo_offset, 300 to 500 MHz (deg) | 15 to 75 | 23.8 to 39.7 | 34.0 to 56.8 | 19.1 to 31.8 | L |
| lo_timing, sigma of the eight phases (deg, 20 samples) | at most 0.6666 | 0.18 to 0.32 | | | M |
| testmode_ratio (dB, I / Q) | at most 0.5 | 0.55 / 0.67 | 1.92 / 1.99 | 1.27 / 1.34 | F, unmet |
| tia_stability, least phase margin (deg) | at least 45 | 71.2 | 70.2 | 75.2 | T |
| cmfb_stability, least phase margin (deg) | at least 45 | 53.6 | 54.3 | 52.4 | T |
| servo_stability, least phase margin (deg) | at least 45 | 76.1 | 73.2 | 81.3 | G |
| bias_startup, slowest start after the ramp (us) | at most 10 | 0.48 | 0.68 | 0.36 | T |
| oob_iip3 (dBm, stretch, worst path) | at least 5 at tt | 0.0 | | | F, unmet |
| hrr3, hrr5, model_agreement | | not built | | | |
| sequencer_bench, sequencer_reset, flow rows | | not built | | | |

Runs, all with `signoff sim signoff/kemix.toml` from the project's root:
- R: `receiver --corner ss,tt,ff --out build/cin72`
- F: `noise testmode iip3 --corner tt,ss,ff --out build/final` (oob_iip3 is judged at tt only)
- L: `lo_offset --corner tt,ss,ff`
- M: `lo_timing --corner tt --samples 20`
- T: `tia_loop bias_startup --corner tt,ss,ff --out build/tiacheck`
- G: `gm_loop --corner tt,ss,ff --out build/gmloop`

The receiver draws 16.9 to 41.7 mW over the corners because the bias block's current
runs from 13.8 uA at ss to 28.8 uA at ff and every block's current follows it. The
open items, with their reasons, are on signoff/pending.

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

## Sign-off

The project needs the `signoff` command, which judges the benches against the locked
rows in signoff/kemix.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means every failing item stands on signoff/pending with its
reason, which CI prints in full.

CI takes about 15 minutes on this machine (8 cores): a whole run of .ci/run on a clean
clone took 887 s, of which the pytest suite and `signoff run` took 875 s.
