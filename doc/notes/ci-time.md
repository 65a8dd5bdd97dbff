# CI time: where the CPU went and what was cut

CI on a clean clone of 9728d05 spent 5686 s (95 minutes) in `make test` on 8 cores, about
720 CPU minutes, against an aim of 30 minutes. Every bench now ends its control block
with `rusage all`, and `python3 -m kemix.cpu_table build/signoff/kemix` sums the logs of
a run into reading the circuit, operating points and analyses (the architecture notes,
"CPU time", give the table of the last run). With the cuts below, the clean-clone CI of
4811b6a (run N) spent 1255 s (21 minutes) and 138 CPU minutes in `make test`, with every
row, corner, sample, fault and analysis kept.

## What cost, and what was cut

Each before-and-after pair was run side by side on the same machine, at one corner, so
that both saw the same load, which was lighter than CI's: `signoff sim` of the bench on
the committed design in a clone and on the changed one, in build/wA (hrr, crosscheck,
model_lo, noise, the forced states), build/wB (receiver, iip3, testmode,
testmode_imbalance) and build/wC (the smaller benches), with their times from the logs'
rusage blocks. The 720 CPU minutes of the old
CI and its 5.3 to 6.3 CPU minutes an hrr sample were read with all 8 cores busy, where a
run costs about twice its CPU time on a quiet machine, so the pairs below are not to be
set against those totals. The figures of each bench were compared at signoff's printed
precision before and after every change. The hrr decks were also checked with the
receiver's draws kept in their old order (a dummy element taking the copies' random
numbers, used only for this check): two samples at tt, ss and ff then gave every hrr
figure unchanged, so the split itself moves nothing and the changes in the last table
come from the new draws.

| Bench | Cause | Change | CPU before and after (s) |
|---|---|---|---|
| hrr, one sample | One ngspice process held the noise bench's block copies (six TIAs, eight bias blocks, two Gm cells, a switch) and the whole receiver, so each of its 16 operating points solved both by dynamic gmin stepping (700 to 900 iterations each) | The block copies run in a deck of their own. The receiver's operating point in hold is found once, and a second deck of the same circuit starts every forced state and the LO transient from a .nodeset of all its nodes, where plain Newton converges in about 20 iterations. The open state and s0 read 1 MHz and 410 MHz in one sweep. KLU wherever no .noise runs | 125.8 to 34.8 at tt, 184.6 to 40.5 at ss |
| hrr, crosscheck, model_lo, noise | numpy's OpenBLAS started a thread per core for 4 x 4 matrices, 2.6 s of CPU for 0.14 s of work in the model's parameters and 8.3 s against 0.9 s in the noise figure | One BLAS thread, set once in the kemix package | included above |
| crosscheck, block part | as hrr | as hrr | 72.9 to 17.5 at tt |
| model_lo | as hrr | as hrr | 85.9 to 26.2 at tt, 80.2 to 28.5 at ff under the delay-chain fault |
| noise | The block deck ran the LO and the IF in two .ac analyses, and the LO transient ran to 23 ns | One .ac sweep holds both. The LO transient stops at 12 ns, most of an LO period after the latest third edge it measures (9.3 to 10.2 ns over the corners), with KLU | 46.4 to 26.4 at tt |
| testmode, forced states by .ac | as hrr | as hrr | 68.6 to 7.4 at tt |
| testmode and testmode_imbalance, test-mode transient | A 2 ns maximum step gave 500 points a period of the 1 MHz tone, and the test clock's edges add about 5400 points whatever the step | 5 ns maximum step (200 points a period) and KLU. 28914 iterations instead of 43968 | 127 to about 75 at tt |
| receiver, iip3, and the RF-tone transients in testmode and crosscheck | 21772 time points at the 10 ps maximum step, about 3.8 iterations each, most of the time in device evaluation | KLU, which shortens the factor time only | 220 to 189 at tt |
| tia_loop | Two .ac runs of one point each repeated the main sweep's operating point of 28 TIA and bias copies | The 10 MHz and 1 MHz values come from the main sweep, so four operating points run instead of six | 39.9 to 35.0 at tt, 50.9 to 41.7 at ss |
| lo_offset | The transient ran 0.6 LO periods past the window it measures | It ends 0.2 ns after the supply-current window. The time points before the end do not depend on the stop time | 9.5% fewer time points |
| lo_timing and lo_offset | The lo_timing rows at 500 MHz add 60 runs, and both decks settled for three LO periods before the reference edge at a 2 ps maximum step | One LO period of settling and a 5 ps maximum step. Over 20 samples at ss and 500 MHz the shorter settling moved each sample's centres by about 0.003 degree and no sigma by more, and the 5 ps step moved each sample's centres together by 0.005 to 0.05 degree, with a spread between samples of at most 0.003 degree. lo_offset at ff and 300 MHz moved from 21.23 to 21.29 degrees | lo_timing 123 to about 32 at ss and 500 MHz |

In run N the ngspice logs add up to 137 CPU minutes and the shell's `times` for the
whole of `make test` to 138. The two clocks agree on a smaller run (tia_loop at tt and ss:
91.2 s by `times`, 91.7 s in the logs), so ngspice is nearly all of CI's CPU and the other
programs (the flow, Magic, KLayout, netgen, the model and pytest) took about a minute and
a half between them.

The receiver transient is the largest cost left: ten runs in CI (the receiver bench, the
RF-tone check of the testmode bench and the transistor side of crosscheck at each corner,
and iip3 at tt), each 190 to 270 s. Each bench needs its own run, because signoff keeps
every bench's results to itself. After it come the lo_timing samples at 400 and 500 MHz and the
lo_offset runs.

## Run D on a slower host

The README's run D (the CI of bcd8f7d) took 2949 s and 319 CPU minutes, over the aim of
30 minutes. The benches that the LO timing change leaves alone took 1.8 to 2.0 times
their CPU seconds of the CI of 4f8542e (tia_loop 270 against 141 s, bias_startup 291
against 144 s, gm_loop, gm_trim and switch_ron 18 against 10 s), and those with a
receiver transient 2.1 to 2.3 times, so the host ran at about half the earlier speed.
The change itself added 60 lo_timing runs (1822 CPU seconds in run D) and took the 20
runs at tt and 400 MHz from 61 s each to 45.5 s, on the slower host, and the 27 lo_offset
runs from 1694 to 1359 s in all. No further cut was made for the host's speed.

## Run E: the hold synchronizer

The README's run E (the CI of cadb5b9) took 3140 s and 365 CPU minutes. The lo_start bench, new with the hold synchronizer, is 120 runs of the extracted core (20 samples at tt, ss and ff with a 400 and a 500 MHz LO) and cost 5415 CPU seconds of them. Its cost is the simulated time: each release needs the synchronizer's latency of up to two and a half clock periods, one LO period to show three primary phases, and 2 clock periods of hold, and every step of it simulates the whole core. A 50 ps step against 20 ps and a looser truncation error (trtol 20) each saved less than 6%, so the bench releases hold three times per run instead of four: an earlier cut with four releases and 1.25 clock periods of hold cost 6733 CPU seconds over the same 120 points, and the bench as kept 5319 (both scratch runs with all 8 cores busy, folders not kept). The noise bench's LO transient now runs to 14.5 ns instead of 12 ns, because the synchronizer moves the third LO edges after hold to 10.5 to 12.5 ns. The benches that run D also ran took 16172 CPU seconds in run E against 19052 in run D.

## The same-receiver check

The check that the receiver deck draws the same receiver as the hold deck first allowed
100 uV on every node. That held on two samples at ss (21 uV), but the clean-clone CI of
abd173d failed 39 of 60 hrr samples and crosscheck, model_lo and testmode at tt and ff
on it: a node of the stopped delay chain sits 1 mV below the supply, where Newton's own
tolerance (1e-3 of the voltage) is 1.8 mV, and the two finds of the point differed there
by 0.1 to 1.4 mV. The model_lo fault then had no clean run to fail against. The bound is
now four times Newton's tolerance at each node. Read again on that run's folders, every
one of its 69 receivers passes within 0.4 of the bound, and the hold points of two
samples differ by 50 to 100 times it.

## Tried and not kept

| Change | What it gave |
|---|---|
| Receiver at a 20 ps maximum step | 11858 time points and 133 s, but the secondary image rejection fell from 47.76 to 42.06 dB and the gains moved by up to 0.076 dB |
| Receiver at a 5 ps maximum step, as a check of the 10 ps step's error | image rejection 48.01 / 52.16 dB against 47.76 / 52.40 dB, gains within 0.006 dB, S11 within 0.0016 dB. The 10 ps step is the coarsest that holds the gain and S11 figures, and it carries about 0.25 dB of step error in image rejection |
| Receiver measured from 50 to 90 ns instead of from 100 ns | image rejection moved by 0.07 to 0.6 dB and S11 by 0.002 dB, because gmo still drifts under the servo. The 100 nF DC block (about 25 us) never settles within the run, so no cheaper start was found short of keeping an initial state for every corner |
| `.options bypass=1` on the receiver | a false operating point (supply -211 mA, gmo at 62 mV) |
| Test-mode transient at a 10 ns and a 20 ns step | ratio_error_db 0.2706 / 0.3162 and 0.2714 / 0.3171 dB at tt, for little more saving than 5 ns |
| Test clock as an XSPICE digital source, which sets no analog breakpoints | 6848 time points instead of 11207 but the same CPU time, and ratio_error_db moved to 0.2709 / 0.3157 dB |
| hold released 2.5 ns earlier in the model's LO transients | 19% shorter transients, but the windows moved by up to 11 fs at ss and three hrr figures changed in their last printed digit |
| The model's LO transient at a 40 ps maximum step | 4% fewer time points, and the windows moved by about 12 ps |
| A .nodeset of only some nodes of the receiver (bias, TIAs and Gm cell, or every node but the core's) | ngspice fell back to gmin stepping and took four to five times as long |
| Other convergence settings for the receiver's hold point (itl1, gminfactor, gminsteps, source stepping) | plain Newton still failed from nothing. Source stepping found a slightly different point (block results moved by 4.5e-5) |
| KLU in lo_offset | the same figures, about 1 s saved of a 45 s run, most of which is device evaluation |
| lo_timing stopped 0.5 LO periods earlier | the same figures at tt, but the last crossing it measures comes within 0.04 LO periods of that stop at ss, so the crossed corners could lose a measure |

## Figures before and after

Before is run C, the clean-clone CI of 9728d05 (the figures that the README gave). After is
run N, the clean-clone CI of 4811b6a, and for the HRR rows run H, `signoff sim -j 6
signoff/kemix.toml hrr --corner tt,ss,ff --samples 20 --out build/final/hrr` on 060fbe5,
which differs from 4811b6a only in the block copies' seed. Figures are the worst at each
corner (tt / ss / ff). The receiver, noise, LO, test-mode and iip3 figures come from the
drawn core's extracted netlist with the TIAs, Gm cell and bias block as schematics, the
loop and start-up figures from those schematics alone, and the hrr, model_agreement and
model_offset figures from the model with parameters from those netlists.

| Row | Before (C) | After (N, H) | Cause of a change |
|---|---|---|---|
| conversion_gain (dB) | 29.30 / 27.96 / 29.11 | 29.30 / 27.96 / 29.11 | |
| s11 (dB) | -12.68 / -9.36 / -13.01 | -12.68 / -9.36 / -13.01 | |
| power (mW, tt) | 30.1 | 30.1 | |
| image rejection (dB) | 47.76 / 35.20 / 40.14 | 47.76 / 35.20 / 40.14 | |
| nf_dsb (dB) | 3.53 / 3.71 / 3.41 | 3.53 / 3.71 / 3.41 | |
| lo_offset (deg) | 24.5-41.0 / 35.1-59.5 / 19.3-32.3 | 24.5-41.0 / 35.1-59.5 / 19.3-32.3 | |
| lo_timing sigmas (deg, tt) | 0.19 to 0.37 | 0.19 to 0.37 | |
| testmode_ratio (dB, I / Q) | 0.27 / 0.32, 1.81 / 1.94, 0.06 / 0.17 | 0.27 / 0.32, 1.81 / 1.94, 0.06 / 0.17 | |
| ac_reading_difference_db | 0.110 / 0.170 / 0.070 | 0.110 / 0.172 / 0.070 | the test-mode transient's 5 ns step moves the transient's readings (0.17044 to 0.17153 dB at ss). Part of it is the tone fit, whose unweighted least squares leans on the points that crowd near the test clock's edges |
| tia_stability, cmfb_stability (deg) | 66.3 / 67.2 / 66.2, 55.0 / 55.6 / 54.7 | the same | |
| servo_stability (deg) | 68.4 / 64.8 / 73.0 | the same | |
| bias_startup (us) | 0.39 / 0.61 / 0.26 | the same | |
| gm_trim_offset (mV) | 3.2 / 5.3 / 1.1 | the same | |
| testmode_imbalance_gmo (mV, -12 / +12 mV) | ss 21.6 / 19.8, ff 24.1 / 22.8 | ss 21.5 / 19.7, ff 24.1 / 22.8 | the offset is now a time average over the window instead of a mean of the simulator's points, which crowd near the test clock's edges and weighted the tone's 16 mV ripple on gmo by where they fell (-0.04 mV); the 5 ns step adds -0.004 mV |
| testmode_imbalance_headroom (V) | ss 0.425 / 0.417, ff 0.426 / 0.423 | the same | |
| oob_iip3 (dBm, primary / secondary) | 0.97 / 8.27 | 0.97 / 8.27 | |
| hrr3 (dB, worst of 20) | 80.2 / 91.0 / 73.3 | 79.2 / 89.9 / 70.7 | each sample draws a new receiver: the block copies left the receiver's process and draw from a seed of their own, so the receiver's devices take the first numbers of the sample's sequence instead of those after the copies' |
| hrr5 (dB, worst of 20) | 88.1 / 89.1 / 86.8 | 88.3 / 89.1 / 87.3 | the same |
| hrr3_primary, hrr5_primary at tt (dB) | 8.2 to 8.4, 14.2 to 14.4 | 8.2 to 8.3, 14.3 to 14.4 | the same |
| hrr3_snr_change, hrr5_snr_change at tt (dB) | -7.4 to -5.7, -1.8 to -1.3 | -9.0 to -6.0, -1.7 to -1.3 | the same |
| model_agreement (dB) | 0.310 / 0.356 / 0.211 | 0.310 / 0.356 / 0.211 | |
| model_offset (deg) | 25.0 / 35.2 / 19.8 | 25.0 / 35.2 / 19.8 | |
| sequencer, flow | 0, 0; 0, 0.459 ns, 0.106 ns | the same | |

In run N the block copies had left the receiver's process but still drew with the
sample's own seed, so the copies and the receiver took the same random numbers for
unrelated devices. hrr read 78.6 / 89.7 / 71.4 dB (HRR3) and 88.0 / 89.1 / 86.8 dB
(HRR5) there. The copies' deck now sets a seed of its own ahead of the corner's header
(ngspice keeps the first seed it reads), which gave run H.
