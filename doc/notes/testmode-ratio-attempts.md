# Test-mode ratio: attempts

The testmode_ratio row bounds the error of the predicted secondary-to-primary gain ratio
at 0.5 dB. Each attempt below names the run that gave its figure.

| # | What was tried | Error at tt (I / Q) | Run |
|---|---|---|---|
| 1 | Closed-form LTI model of the mixer-first input with held baseband nodes; first TIA cut (a forced input read about 630 ohm); rbias 20 kohm | 8.4 dB (I) | `signoff sim signoff/kemix.toml testmode --corner tt` |
| 2 | TIA with a second gain stage in the hold-mode CM loop (forced input Zbb/2 within 7%); rbias 200 kohm; prediction from the periodic steady state of the ideal switched network, with the TIAs' RF CF poles as their roll-off and 10.8 pF of primary input capacitance | 0.93 / 1.05 dB | the same, `--out build/tm3` |
| 3 | As 2, with the constants taken from the TIA's own AC response at tt: the primary input capacitance as seen at 10 MHz (7.5 pF, the shunt MIM and pair gate less the loop's inductive part) and each TIA's measured Zt(10 MHz)/Zt(1 MHz) (0.903 and 1.002; the secondary TIA's Miller compensation keeps it flat, where its RF CF pole alone predicted 0.98) | 0.08 / 0.04 dB, recomputed from the readings of run 2 | offline, `kemix.testmode.derive` on run 2's records |

The first failure came from two causes. The 1 MHz tone reached vcm through rbias (see the
note on rbias), and the held-node formula is 0.4 to 0.9 dB off with 7.8 pF at each
baseband node. The second came from the secondary TIA's flat transimpedance and the
primary TIA's effective input capacitance, which the feedback-pole constants did not
capture.
