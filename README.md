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
                          rbias 20 kohm to vcm              gm_cell, servo on gmo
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

RESULTS_TABLE

## Set-up

```
apt-get install -y make rsync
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

CI_TIME
