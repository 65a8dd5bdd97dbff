Design review
=============

The plan was reviewed before any design work by readers who had only the specification
and the plan. Each finding below was shown with a failing case, and the plan was changed
before the blocks were drawn up. A second reading of the plan added cases 10 to 14, and
the changes made while building the first cut (listed in the architecture notes,
"Changes to the plan") were reviewed again in the same way (cases 15 to 19). The later
changes (the low-noise TIA, rbias at 200 kohm, the 14.2 pF primary shunt, the TIA's
common-mode neutral current, the bias argument, the six-stage delay chains, phases placed
by pulse centres, the divider start and pulse widths, and the drawn core) had a third
reading of the same kind, by a reader given only the specification and the changed plan
(cases 20 to 23). That reader did not check the hold-mode common-mode impedance against
Zbb/10 at 1 MHz, the divider's start on hold, the combined noise figure, or anything that
needs the circuits themselves (mismatch, pulse widths, S11, stability).
The servo trim centred on the corner's balance and vcm at 0.46 V had a fourth reading of
the same kind (cases 24 to 26). That reader worked the trim range, the trim loop's gain,
power-up, the test tone, the forced dwell, the switches' off state, the Gm cell's and the
TIAs' headroom and the power budget, with small decks of its own on assumed sizes, and
found the trim change sound. It noted that gm_trim does not draw the lvt turn-round
mirror's mismatch; at 20/1 um that mirror's 3 sigma error is about 1 uA of trim, a few
millivolts of Gm threshold, against the 24 mV the trim reaches.

The model, the hrr and crosscheck benches, the test mode by .ac and the model's fault
row (architecture notes, "Model" to "Test mode by .ac") had a fifth reading of the same
kind, worked by hand and with small scripts of the reader's own on assumed block values,
at ss and ff (cases 27 to 34). That reader had the plan, in which the servo senses the
secondary TIA inputs, not the architecture notes, in which it senses gmo.

The split of an hrr sample into several ngspice processes, the receiver's states started
from its hold point, and the other cuts of CI time (architecture notes, "HRR bench" and
"CPU time", and the note on CI time) had a sixth reading of the same kind (cases 35 to
42). That reader worked small decks of its own on assumed sizes at ss and tt and did not
see the project's decks, netlists or seed rule. It found the .nodeset from hold, KLU, the
lo_offset and noise-bench stops, the time-averaged gmo offset, one BLAS thread and the
margin of the worst hrr sample sound.

A review of the built design, by reading its circuits, benches, configurations and layout
script with short device runs, gave cases 43 to 45 of this table (its findings on the RF
port, the switch body and the test-mode ratio). The changes made for them (architecture
notes, "Switch body on vcm" to "Model input conductance") had a seventh reading of the
same kind, by a reader given only the specification and the changed plan (cases 46 to
52). That reader worked an ideal switched network and small decks of its own on the
plan's figures, and found sound the clamps' leakage (under 50 pA at ff), the pad diodes'
scaling (0.40, 0.44 and 0.36 pF), the body node's impedance and its coupling of the RF
(about 4% of the RF voltage), the body's bias at power-up and power-down, and the LO
ripple on vcm. It did not simulate a discharge, the p-well's resistance, the real LO
waveforms or the derivation's code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A TIA whose loop gain has rolled off at 10 MHz makes Zbb inductive (about
       16 + j234 ohm), so Rin is about 21 + j45 ohm and S11 only -4 to -5 dB. The gain
       estimate was also 1.5 to 2 dB high because the harmonic shunt takes 16% of the
       current at match.
     - high
     - Flat, real loop gain through 10 MHz: open-loop gain about 19 with its dominant
       pole at 40 MHz or above. Zbb at 10 MHz between 170 and 320 ohm and within 30
       degrees of real. Gain taken as 0.38 \|Zt\|/Rs.
     - s11 and conversion_gain (receiver bench); the tia_loop bench prints zbb_ohm and
       zbb_deg at every corner
   * - 2
     - The first 230 ps delay target becomes about 440 ps at ss, 78 to 80 degrees at
       500 MHz.
     - high
     - Aim at 210 ps at tt; RC-loaded stages if the margin at either end is under 4%.
     - lo_offset at 300, 400 and 500 MHz at every corner
   * - 3
     - The secondary phases' sigma budget added to 4.3 ps against 4.63 ps, so with the
       16% scatter of a 20-sample sigma one of the four rows most likely fails.
     - high
     - Every phase designed to 3.4 ps; no pfet_01v8_lvt on the timing path.
     - lo_timing_p0 to lo_timing_s270 (20 samples); ``make lo-mismatch`` (200 samples)
       is a recorded target outside CI
   * - 4
     - A forced switch drives one TIA input, half of it in common mode. With output
       sensing the input looks like 2.5 kohm and the prediction misses by about 1 dB.
     - high
     - A forced input is the same virtual ground as in normal operation; the derivation
       uses the RF-port voltage sensed in each dwell.
     - testmode_ratio; cmfb_stability in both modes (tia_loop)
   * - 5
     - With no switch closed in hold, the TIA runs at full feedback and its phase margin
       falls to 32 degrees or less.
     - medium
     - The TIA is compensated for full feedback and its bench prints that case.
     - tia_stability (open-input lines of pm_deg)
   * - 6
     - A replica cannot hold the Gm cell's 160 to 340 uA imbalance, which lifts the
       secondary TIA inputs and saturates a forced secondary reading.
     - medium
     - A slow servo sets the Gm cell's PMOS gate bias.
     - servo_stability (gm_loop); the receiver bench prints gmo_offset_mv
   * - 7
     - One .noise run at 10 MHz sees the RF node wrongly, counts flicker noise that the
       quad moves to fLO and misses noise folded from 3 fLO and 5 fLO.
     - medium
     - NF assembled from block runs at the frequencies each block sees, mapped by the LO
       windows into a 4 x 4 noise matrix and combined by noise-only MMSE weights.
     - nf_dsb and nf_typical (noise bench); ``test_folding_floor_primary_alone``
   * - 8
     - The image side of I+jQ was stated backwards; an IRR script written to it reads
       about -35 dB.
     - medium
     - The wanted 410 MHz tone lies at -10 MHz in I+jQ.
     - function_typical and function_corners; ``test_image_rejection_sign_and_value``
       (both orders)
   * - 9
     - The hrr bench, with one ngspice process per analysis, costs 2.5 minutes a sample
       and pushes CI past 30 minutes.
     - medium
     - One ngspice process a sample; the model-moving fault is judged on its own short
       command.
     - not built yet (the hrr bench is on the pending list); CI time is stated in the
       README
   * - 10
     - Slow supply ramp at ss: the TIAs' second-stage PMOS loads turn on before the first
       stage can turn on the output NMOS, the outputs rise to vdd, the feedback resistors
       pull the inputs up, and the PMOS pair stays cut off. No row ramped the TIAs' supply.
     - high
     - The CMFB owns all of the PMOS load current, and two 6 uA keep-alive sources feed
       the first-stage outputs so the second stage always draws current. bias_startup
       ramps the bias and the four TIAs together and counts a start only when every TIA
       output is within 20 mV of vcm.
     - bias_startup (0.1 us and 100 us ramps, every corner); a latch-recovery transient
       at ss from outputs at 1.62 V is recorded in the TIA design notes
   * - 11
     - In hold the secondary switches are open, so a servo that senses the secondary TIAs'
       input common mode has no loop, and a forced secondary switch meets an input held at
       vcm by the CMFB, so it still sees no error. A 340 uA imbalance would shift a forced
       secondary reading by about 0.5 V.
     - high
     - The servo senses gmo itself through its own 50 kHz filter.
     - servo_stability (gm_loop prints the margin with gmo loaded as in normal operation,
       in hold with every switch open, and with one switch forced); a test-mode run with a
       Gm imbalance is not built yet and stands on the pending list
   * - 12
     - Rin = Rsw + Rsh || 0.203 Zbb needs each baseband node nearly shorted at the LO
       harmonics. With CF alone there, S11 comes out near -9 dB before corners.
     - medium
     - A MIM shunt capacitor at each TIA input (10.4 pF primary, 20 pF secondary).
     - s11 (receiver bench, every corner)
   * - 13
     - A forced input sees RF/(2(1+A)) with an ideal input-sensing CMFB but 448 ohm with
       the opposite input tied to vcm; a derivation that reads the port voltage as
       Rsw + Zbb then misses the ratio by more than 4 dB.
     - high
     - The CMFB senses the inputs in hold with a second gain stage, so a forced input
       presents Zbb/2 within 10%, and the derivation uses Rsw + Zbb/2.
     - testmode_ratio; the tia_loop bench prints zforced_ohm and zforced_ratio;
       ``test_baseband_impedance_from_forced_readings``
   * - 14
     - NF = h^H N h / h^H Ns h with the folded source noise counted in Ns reads 0 dB for
       noiseless blocks, and a receiver slightly above 6 dB could pass.
     - high
     - Ns holds the source noise at fLO +/- 10 MHz only; every other harmonic's source
       noise goes into N. The folding-floor test uses the primary path alone.
     - nf_dsb and nf_typical; ``test_folding_floor_primary_alone`` (0.91 dB)
   * - 15
     - The ratio is read at 1 MHz but judged at 10 MHz. The primary TIA's transimpedance
       falls 0.87 dB over that span (4.7 kohm with 1.6 pF) and the secondary's far less,
       so a prediction without it reads about 0.7 dB low.
     - high
     - The derivation carries each TIA's Zt(10 MHz)/Zt(1 MHz) from the TIA's own AC
       response at tt (0.903 and 1.002) as a design constant.
     - testmode_ratio at every corner
   * - 16
     - With 7.8 pF at a baseband node, omega_LO (Rs + Rsw) C is about 1.4, so the held-node
       formula behind the prediction is 0.4 to 0.9 dB off in the RF node voltage and the
       baseband currents, with the same sign as case 15.
     - high
     - The normal-operation gains come from the periodic steady state of the ideal
       switched network (antenna, RF node capacitance, switches, TIA inputs, Gm with Rout
       and the gmo capacitance).
     - testmode_ratio; ``test_held_node_limit``, ``test_quadrature_order`` and
       ``test_secondary_delay_shifts_its_phase`` test the network model
   * - 17
     - A forced input reads (Zbb + Zcm)/2. A real Zcm of a tenth of Zbb puts the derived
       Zbb 10% high and the ratio 0.57 dB off, and Zbb's flatness from 1 to 10 MHz depends
       on the open-loop pole tracking the feedback pole.
     - medium
     - The TIA bench prints zforced_ratio (1.01 to 1.08 over the corners). The derivation
       takes the TIA input resistance from the readings, so the prediction carries the
       residual Zcm error; its size shows in testmode_ratio.
     - testmode_ratio; tia_loop (zforced_ohm, zforced_ratio)
   * - 18
     - A delay chain two stages short gives 14.3 degrees at ff and 300 MHz against the
       15 degree limit, so the planted fault is caught by 0.7 degree, and not at all if
       extraction adds over 5% to the chain.
     - low
     - The planted fault takes six stages out of one chain of eight (13.64 degrees at
       ff and 300 MHz on the drawn core).
     - lo_offset on the drawn core (signoff/core.toml, fault delay_chain_short)
   * - 19
     - The servo's normal-operation load on gmo was taken as 800 ohm. Through the
       commutating switches gmo sees one secondary TIA input at a time, whose common-mode
       resistance is about RF_s (1.6 kohm).
     - low
     - gm_loop loads gmo with 1.6 kohm in its normal case and 60 ohm (Zbb_s/2) in its forced
       case.
     - servo_stability (gm_loop, three load cases)
   * - 20
     - The derivation fixes the primary TIA's Zt(10 MHz)/Zt(1 MHz) at its tt value
       (0.885), but that roll-off is set by resistor and capacitor products. With every
       time constant 1.17 to 1.31 times tt at ss the ratio is 0.853 to 0.826, so the true
       primary gain lies 0.33 to 0.61 dB under the prediction (0.28 to 0.43 dB over it at
       ff). The secondary TIA's ratio (0.999) barely moves, so the error goes straight into
       the predicted ratio, and the 0.3 dB budget has no term for it.
     - medium
     - Not fixed yet. The candidates are a primary TIA whose poles lie well above 10 MHz,
       as the secondary's do, or a secondary TIA with the same normalised response, so the
       two ratios cancel. The row stays on the pending list with its attempts.
     - testmode_ratio at every corner (unmet, pending); tia_loop prints zt_ratio at every
       corner and at the crossed corners
   * - 21
     - A forced switch closing onto a TIA input at another DC level leaves a step that
       decays through the 100 nF DC block in about 17.7 us, a ramp over the 1 us reading
       window. With a plain tone sum, a 14 mV input error gives 0.37 V of differential DC
       and a -3.7 dB reading.
     - medium
     - Each reading is a least-squares fit of the tone together with a quadratic drift,
       which takes out the recharge to well under 0.02 dB.
     - ``test_tone_fit_under_a_dc_block_recharge`` (0.026, 0.08 and 0.37 V steps, tone
       phases 0 and 90 degrees, within 0.02 dB); ``test_tone_fit_removes_a_drift``
   * - 22
     - The delay chain is faster cold at 1.98 V, so fast transistors at 1.98 V and -40 C
       give a shorter offset than the locked ff corner (a bare six-stage chain is 11%
       faster there), and the low end's margin is about 11%, not 24%.
     - low
     - The crossed corners are run outside CI. The drawn core reads 17.97 degrees at 300
       MHz at fast transistors, 1.98 V and -40 C, 20% inside the limit (the crossed-corner
       note).
     - lo_offset at the crossed corner ff_hv_cold (bench/crossed.toml, recorded in the
       crossed-corner note)
   * - 23
     - The hrr bench is planned at 1.5 CPU minutes a sample, but each sample includes the
       test-mode transient, which alone takes about 3.5 minutes, so 60 samples cost about
       240 CPU minutes and CI would take about 43 minutes on 8 cores.
     - medium
     - The hrr bench reads the test mode from .ac runs of the nine forced states with the
       clock stopped, not from the transient, and its operating points skip the plain
       Newton attempt. It still costs about 5 CPU minutes a sample (case 29).
     - hrr; CI time, recorded in the README
   * - 24
     - With vcm at 0.46 V and the supply at 1.62 V, a switch at ss reads about 27% more
       on-resistance at 85 C than at -40 C, and scaling the ss S11 step by it puts S11 at
       slow transistors, 1.62 V and 85 C at -8.79 to -9.04 dB. That crossing was not shown.
     - high
     - No change. The receiver on the drawn core reads -12.51 dB there, because the bias
       block's current is highest when hot (28.5 uA) and the TIAs' lower Zbb outweighs the
       switch.
     - s11 and conversion_gain at the four crossings (bench/crossed.toml, receiver),
       recorded in the crossed-corner note
   * - 25
     - The architecture notes said the TIA input pair gains drain room from the lower vcm.
       It loses it, because the pair's source follows vcm while its drains sit at the
       sinks' Vgs. At fast transistors, 1.62 V and 85 C the first stage's gain falls by
       0.4 to 0.6 dB and the open-loop gain nears its 25 dB floor.
     - low
     - The notes were corrected with the operating point: 0.21 V across the pair (0.23 V
       before), 0.09 V above its Vdsat, open-loop gain 24.6 dB. The receiver at that
       crossing reads S11 -9.93 dB and a worst gain of 28.17 dB.
     - tia_loop and receiver at ff_lv_hot (bench/crossed.toml), recorded in the
       crossed-corner note
   * - 26
     - The architecture notes gave S11 -9.36 dB at ss with an input impedance of
       70.3 - 39.0j ohm, which gives -9.18 dB.
     - low
     - The impedance came from the run with a 27 kohm divider. The notes now give
       68.6 - 38.1j ohm, from the same run as -9.36 dB.
     - receiver prints S11 and the input impedance from one record (kemix.receiver)
   * - 27
     - HRR after the equalizer passes whatever cs is: a -30 dBm tone fills two of the four
       output dimensions 50 dB above the noise, so h = Ru^-1 cs always points the same way
       and the figure is set by the record length and the interferer-to-noise ratio. With
       the secondary cs 20 degrees and 1 dB wrong, or of reversed sign, HRR3 and HRR5 stay
       at 102 and 96 dB, and a receiver with no LO offset still reads 67 to 80 dB while its
       equalized SNR is 15 to 23 dB worse than the primary path alone.
     - high
     - Ru now comes from its own model run with its own noise seed, and the judged
       interferer run from another. hrr also prints each equalizer's change of the wanted
       tone's SNR against the primary path alone (hrr3_snr_change_db, hrr5_snr_change_db),
       which the locked rows do not bound; it stands as a figure, not a row.
     - hrr (figures printed at every sample); test_hrr.py shows the SNR change falling by
       more than 4 dB for a receiver whose secondary copies the primary
   * - 28
     - The delay-chain fault would be caught by LVS, not by the model, and two stages
       short gives 17 to 19 degrees at tt and 300 MHz, inside 15 to 75.
     - high
     - signoff/kemix.toml is of kind models and runs no LVS, and the patch changes the
       schematic and the layout together, so LVS still matches. The rest held: the patch
       leaves the chain four inverters short, and with it the model's offset at tt and
       300 MHz moved from 25.0 to 18.0 degrees, inside the limit. model_offset now runs at
       tt, ss and ff, and at ff the patch gives 14.2 degrees, so the fault is caught there.
     - the fault delay_chain_short_model (fails spec:model_offset), run by signoff in CI;
       checked on a patched copy with `make core model` and `signoff sim ... model_lo`
       at tt and ff
   * - 29
     - The hrr bench's CPU table added to 348 s, not 5.5 min, gave wall times on shared
       cores, and was timed at tt instead of ss. Sixty samples take 278 to 348 CPU
       minutes, so CI needs 47 to 56 minutes on 8 cores against its 30 minute aim.
     - high
     - The table is rewritten from CPU times measured at ss (README, CI time). The test-mode
       states and the nominal LO run stay, because cs must take its magnitudes from the
       sample's test mode and its phases from a nominal LO simulation. CI runs over its aim,
       as the README states.
     - CI time, recorded in the README
   * - 30
     - In hold the servo that senses the secondary TIA inputs has no loop, so the Gm cell's
       bias in every hold-state operating point is wherever the solver lands.
     - medium
     - No change. The servo senses gmo, and its loop stays closed in hold (architecture
       notes, "Gm cell servo senses gmo").
     - gm_trim (hold state, gmo within 10 mV with 12 mV either way on the Gm NMOS);
       testmode_imbalance rows
   * - 31
     - At ss a switch turns on at about 1.1 to 1.2 V, not 1.0 V, so the model's windows
       are 10 to 31 ps long, |c1| reads 0.06 to 0.21 dB high and |c5| 0.5 to 3.2 dB.
     - medium
     - No change. Moving the turn-on level from 0.9 to 1.2 V moved the model's pair gains
       by at most 0.06 dB at tt (the note on the model's agreement, attempt 3). The
       harmonic responses are not compared with transistors (case 32).
     - model_agreement at tt, ss and ff; the 3rd and 5th harmonic responses are not covered
   * - 32
     - The cross-check compares only the gain at the fundamental, while HRR rests on the
       3rd and 5th harmonic responses and the secondary-to-primary phase.
     - medium
     - No change in this work. The locked row is the conversion gain. A transistor run
       with the interferer at 3 fLO and 5 fLO is a longer record than CI holds.
     - not covered
   * - 33
     - The baseband nodes are driven in common mode at odd LO harmonics and differentially
       at even ones, so one input capacitance cannot be right for both.
     - low
     - No change. It is part of the 0.3 dB by which the model reads the secondary path
       low at every corner (the note on the model's agreement).
     - model_agreement
   * - 34
     - The RF node's 1.86 pF is over the plan's 1.5 pF, and one admittance read at 410 MHz
       serves every harmonic.
     - low
     - The 1.86 pF was read with every switch open, where the Gm cell's Miller capacitance
       is largest. The model uses the node read with s0 forced (1.22 to 1.26 pF). S11 is
       judged on the transistors.
     - s11 at every corner
   * - 35
     - ngspice draws mismatch in the order of expansion, so a device added to one of the
       two receiver decks gives every later device other numbers (2.3 mV on a
       self-biased inverter with one nfet added ahead of it), and a .nodeset from the
       other draw still converges in 8 iterations with no message.
     - medium
     - Both decks come from one template, and the third deck finds the hold point again
       from its .nodeset before any analysis. The bench fails when a node differs from
       the hold deck's by more than four times Newton's tolerance at that node. The
       same draw stays within 0.4 of that bound over the 69 receivers of the clean-clone
       CI of abd173d, and two
       samples' draws differ by 50 to 100 times it.
     - tests/test_model_blocks.py (same circuit in both decks, the check in both orders,
       other nodes, a missing file); every hrr, crosscheck, model_lo and testmode run
   * - 36
     - The plan gave a 10.5 ns LO transient with no margin shown at ss, where the latest
       third edge could come at 10.2 ns and its fall about 0.3 ns after the stop.
     - medium
     - The text was wrong. The transient runs 13.05 ns (hold released at 3.05 ns, then
       four LO periods), the windows are read in the third period, and the last edge
       read comes about 2 ns before the stop. A missing crossing raises an error.
     - the windows' tests in tests/test_model_blocks.py; hrr at ss in CI
   * - 37
     - The change of the hrr figures between the old CI and the new runs was put down to
       new draws without separating it from KLU, the .nodeset start and the split.
     - medium
     - The split decks were run with the receiver's draws kept in their old order (a
       dummy element taking the copies' numbers, for that check only). Two samples at
       tt, ss and ff gave every hrr figure unchanged at printed precision, so the change
       comes from the draws. The figures quoted are those of run H, on the commit with
       the copies' own seed.
     - the note on CI time; hrr at tt, ss and ff in CI
   * - 38
     - The copies' seed rule was not stated. With the sample's seed plus a small number,
       the copies of one sample would take the receiver's stream of another.
     - low
     - The copies' deck sets the sample's seed plus 100003 ahead of the corner's header,
       above any sample's seed (signoff draws at most a few hundred), and the
       architecture notes say so. ngspice warns of the second seed in the header.
     - tests/test_model_blocks.py (seed from the header, exactly one seed, ahead of the
       header)
   * - 39
     - A sample is no longer one receiver: the TIAs' and the Gm cell's transfers come
       from the copies' draw, the cs magnitudes and windows from the receiver's.
     - low
     - No change, and stated in the architecture notes. It was so before the split as
       well, because the copies were other instances in the same process. HRR after
       the equalizer barely depends on cs (case 27).
     - not covered
   * - 40
     - One BLAS thread is set by an environment variable, which works only before numpy
       is first imported.
     - low
     - It is set in the kemix package's __init__, which every bench entry point
       (python3 -m kemix.NAME) runs before it imports numpy. No test counts threads,
       because threadpoolctl is not installed.
     - not covered by a test
   * - 41
     - The CPU account did not close: the pairs of the cut table, measured on a lighter
       load, do not add up to the 720 minus 138 CPU minutes, and 137 of the 138 minutes
       were ngspice.
     - low
     - The note on CI time says that the old totals were read under CI's load and the
       pairs on a lighter one, and that `times` and the ngspice logs agree on a smaller
       run (91.2 and 91.7 s), so the other programs took about a minute and a half. The
       old CI was not run again with rusage.
     - the note on CI time
   * - 42
     - The test-mode tone fit is unweighted, so the points that crowd near the test
       clock's edges lean on it; the 5 ns step moved ac_reading_difference_db at ss
       from 0.17044 to 0.17153 dB.
     - low
     - No change in this work. With a time-weighted fit the 2 ns and 5 ns steps agree
       within 0.0001 dB; the shift is 0.001 dB against the testmode_ratio limit of
       0.5 dB.
     - ac_reading_difference_db and testmode_ratio at every corner
   * - 43
     - A review of the built design found that the S11 margin at ss (-9.36 dB at the
       bare port, input impedance 68.6 - 38.1j ohm) would not survive a real RF pad: by
       hand, 0.29 to 0.8 pF of pad capacitance gives -9.05 to -8.50 dB, and no bench had
       a pad or a bond wire.
     - high
     - The switch body on vcm (case 44) and the Gm gate clamps' cost counted, and a
       receiver bench with the kit's analog ESD pad cell and a 1 nH bond wire. The
       bare-port aim of -10 dB is not reached at ss; the attempts are in the note on S11
       at ss.
     - s11_pad (receiver_pad bench) and s11 at every corner; the LO sweep's own S11 row
       at ss (`make sweep`)
   * - 44
     - The same review found the switches' isolated p-well tapped to vss in the layout
       and the schematic, so the switches carried 0.46 V of back bias: 12.9 ohm on at ss
       against the 10 ohm that the derivation and the noise bench assumed.
     - medium
     - The p-well is the core's body port, held at vcm through 100 kohm with 5 pF to vss,
       in the schematic and in the layout. The derivation and the noise bench take the
       on-resistance at tt (8.25 ohm). The lower turn-on level makes adjacent primary
       switches conduct together for about 15 ps at ff (the architecture notes, "Switch
       body on vcm").
     - switch_ron printed at every corner; vcm_ripple_mv in the receiver bench; lvs of
       signoff/core.toml with the body label
   * - 45
     - The same review found that the testmode_ratio miss at ss had an untried fix at its
       cause: the primary TIA's Zt(10 MHz)/Zt(1 MHz) moves from 0.848 to 0.936 over the
       corners against a tt constant, while the secondary TIA's holds at 0.999 to 1.000.
     - high
     - Tried: secondary feedback matched to the primary's roll-off, which held the TIAs'
       ratio within 0.1 dB over the corners but moved the RF-tone ratio's step from tt to
       ss only from 1.65 to 0.99 dB. The cause at ss is the switches' conduction, which
       covers 78% of each quarter at ss against 91% at tt and which the test mode, with
       the LO stopped, cannot see. The derivation now carries the conduction at tt. The
       row stays unmet at ss and ff (the note on the test-mode ratio).
     - testmode_ratio at every corner; tests/test_switched.py for the conduction windows
   * - 46
     - The derivation's fixed tt conduction shares (0.908 primary, 0.865 secondary)
       leave about 0.83 dB of error in the secondary-to-primary ratio at ss, where the
       shares are 0.776 and 0.697. Narrow primary windows leave the RF node unloaded in
       the gaps, so the Gm cell sees more signal: about 8 dB per unit of primary share
       on the reader's own network.
     - high
     - No change in this work. The row stays unmet at ss and ff and stands on the
       pending list. The fix is in the phase slices (a share that holds within about
       0.025 over the corners), not in the derivation, whose constants stay those of tt.
     - testmode_ratio at every corner; the note on the test-mode ratio, attempt 12
   * - 47
     - Other constants of the derivation move with the corner: the secondary offset
       (231 ps at tt, 162 to 417 ps over the corners moves the ratio by +0.39 to
       -0.32 dB), the primary TIA's roll-off (0.900 at tt, -0.53 dB at ss and +0.38 dB
       at ff if it follows its feedback pole), the shunt MIMs (-0.11 dB) and Rsw (8.25
       against 10.46 ohm at ss, +0.27 dB, partly seen by the forced readings).
     - medium
     - No change. The secondary TIA matched to the primary's roll-off was tried (the
       note on the test-mode ratio, attempt 11) and held the TIAs' ratio within 0.1 dB,
       but was not kept for S11 and the model's agreement. A TIA pair with the same
       feedback time constant and poles at 40 MHz or above is the next step named there.
     - testmode_ratio at every corner
   * - 48
     - The 14 to 16 ps of conduction overlap at ff departs from the plan's rule but
       meets the specification: on the reader's ideal network it costs 0.015 dB of gain,
       moves S11 by 0.09 dB and image rejection with a 1 ps skew by 0.2 dB. The stronger
       rising path that was rejected for 35 ps of overlap costs about 0.09 dB and would
       help S11 and the test mode at ss.
     - low
     - The architecture notes record the departure and its reason. Replacing the rule
       by a bound (for example at most 40 ps at ff) and taking the stronger rising path
       again is left for the work on the phase slices.
     - conversion_gain, s11 and function_corners at ff; the gaps in the note on the
       switch body
   * - 49
     - The model's input conductance scaled as the square of frequency overstates the
       shunt's conductance and capacitance at 3 fLO by 9% and at 5 fLO by 27% for 3 ohm
       and 14.2 pF at tt (ωRC 0.32 and 0.54), more at ss.
     - medium
     - No change in this work; the note on the model's agreement states the range where
       the square law holds. A series R and C from the fLO admittance is the next step.
     - model_agreement at every corner; hrr3 and hrr5
   * - 50
     - The Gm gate clamps are unproven against a charged-device discharge: only their
       drain junctions clamp, the 4 pF passes about 0.1 to 0.2 A for a 5 to 10 V,
       200 ps edge (10 to 20 mA per um of a 10 um drain), and no core rail clamp is named.
     - medium
     - No change; the note on the clamps says that no discharge was simulated. A pulse
       bench with the kit's junction models and a core rail clamp belong with the drawn
       Gm cell.
     - not covered
   * - 51
     - The pad bench leaves out the pad's 60.8 um metal-5 plate, about 0.15 pF, which
       moves S11 by up to 0.37 dB at ss and 500 MHz.
     - low
     - No change in this work; recorded here and in the note on S11 at ss.
     - s11_pad at every corner (without the plate)
   * - 52
     - With the body on vcm a switch's drain-to-body junction starts to conduct at an RF
       swing of about 0.45 V at 85 C (0.9 V with the body on vss), about +3 dBm in band,
       and the body filter takes about 4.5 us to settle to 1 mV from a supply ramp.
     - low
     - No change. No row bounds a signal of that size; the benches start from an
       operating point.
     - not covered
   * - 53
     - The phase spread was budgeted at 400 MHz and tt only. At ss and 500 MHz the
       divider gave phase sigmas of 0.58 to 1.22 degree, against 0.6666.
     - high
     - Clocked keepers, larger latch and clock split, 5/10 um chains.
     - lo_timing_500_p0 to lo_timing_500_s270
   * - 54
     - hold, asynchronous to clk, gated the clock directly. A release during a clock pulse
       passed a runt that left the divider stopped: 7 of 20 samples at ss, 400 MHz.
     - high
     - Two-flip-flop hold synchronizer, hold also sets sb.
     - lo_start
