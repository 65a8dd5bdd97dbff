# Divider start from hold

The divider is cleared by hold and starts when hold falls, both when a bench starts the receiver and when the test mode ends. hold comes from the test sequencer's 8 MHz domain, so it can fall anywhere in the LO clock's period. The LO generator of the LO timing change did not start at ss in a third of the mismatch samples.

## The fault

We copied the lo_timing deck with the divider started from hold instead of from initial conditions: an 800 MHz clock (400 MHz LO) from 0 to vdd with 60 ps edges through 50 ohm, its first rising edge at 0.3125 ns, and hold at vdd falling to 0 between 1.0 and 1.1 ns, while the clock is low. Over 20 samples at ss (`signoff sim` of that deck from a scratch copy of signoff/kemix.toml, `--corner ss --samples 20`, extracted core, 16 ns, folder not kept), samples 1, 5, 8, 9, 15, 16 and 20 never pulsed after about 4 ns. The other 13 started and ran.

## Cause

The clock gate XGT took holdb from XIH, a 1/2 um inverter that also drove the eight phase slices, about 108 um of gate. At ss holdb took about 1.7 ns from 10 to 90% and crossed the gate's threshold about 0.9 ns after hold fell, during the next clock pulse. The gate then passed a runt, which half switched the slave: s stopped near 1.0 V and sb near 0.5 V. The master took m to 0 and mb only part way, and the next clock pulse drove s and sb both high. From there the two rails of the divider (s to m to sb to mb to s) carry s = sb = 1 and m = mb = 0, which the latches write again every period, and the clocked keepers, on only while their latch is opaque, are too weak to make the rails complementary in half a period. A wider XIH alone does not cure it, because hold can fall at any point of the clock period, so the gate can cut a pulse to any width.

The lo_timing and lo_offset decks start the divider from initial conditions with hold low, and the receiver decks release hold with the clock running at the nominal corners only, so no bench had released hold in a mismatch sample.

## The bench

bench/lo_start.sp holds the same circuit as lo_timing (the core extracted, the bias cell, the Gm cell and the TIA stand-ins) with the clock running from the start. It releases hold three times, 0.57, 0.90 and 0.23 clock periods after a rising crossing of the clock input, each time for 5 1/3 clock periods, with hold high for 2 clock periods between. kemix.lo_start finds each release in the record and counts a start when, after at most one pulse of phase 3 (which the hold state enables until the first clock pulse), the primary phases rise in the order 0, 1, 2 and the secondary ones 0, 1. The row lo_start asks for all three releases to start in every one of 20 samples at tt, ss and ff with a 400 and a 500 MHz LO.

On the LO generator before this change the row fails: at ss with a 400 MHz LO (`signoff sim signoff/kemix.toml lo_start --corner ss --samples 20 --at flo=400e6,500e6` on a worktree of that commit with the bench added, folder not kept) no sample started after all three releases. The first release failed in 16 of 20 samples, the second in 3 and the third in all 20. With a 500 MHz LO the second and third failed in all 20 samples. The later releases also fail because that divider was not cleared in 2 clock periods of hold (attempt 1 below).

## Attempts

Each attempt was drawn, extracted and run with `signoff sim` on scratch folders that were not kept.

| Attempt | Change | Result |
|---|---|---|
| 1 | One flip-flop (two latches clocked by clkt with keepers of their own) ahead of the clock gate, XIH 4/8 um | the case above started in all 20 samples at ss, but a second release after 2 clock periods of hold did not start: hold cleared s through its 1 um nfet, but only the 0.5/0.7 um keeper set sb, which took several nanoseconds at ss |
| 2 | Attempt 1 with a 2 um pfet setting sb in hold | four releases, 20 samples, ss and 400 MHz: every release started |
| 3 | Two flip-flops, each latch held while opaque by the next latch instead of a keeper of its own | no start at all: at the start of each phase the next latch still held the old value and drove the latch back |
| 4 | Two flip-flops with keepers of their own, 0.5/1 um, on clkt | a latch took 0.4 to 1 ns to settle at ss, and the first release at ss and 500 MHz did not start |
| 5 | 1/2 um latches on a clock buffer of their own, hold resetting the last latch only | 119 of 120 runs started every release; at ss, 400 MHz, sample 5, a release after 1.25 clock periods of hold did not, because the reset let go of the last latch while it was transparent with the old value of the one before it, and en rose during a clock pulse |
| 6 | Attempt 5 with hold resetting all four latches, and 2 clock periods of hold | kept |

The two flip-flops are for the case that the first latch catches hold on its closing edge. With one flip-flop the latch has well under half a clock period to settle before en may move; with two it has a further clock period. Neither a 50 ps step against 20 ps nor a looser truncation error (trtol 20 against the default 7) changed the lo_start figures, and neither saved more than 6% of the CPU time, so the deck keeps a 20 ps step and the default.

## lo_timing and lo_offset started from the operating point

Both decks tie hold low and set the divider with initial conditions. With hold low the synchronizer's latches have no reset, so the operating point chose their state, and in some samples it left the clock gate shut until the first latch had passed hold through. In the CI of d8fb0e3 (stopped after 58 minutes, folder not kept), 5 of 20 samples at ff and 500 MHz put p0 at 312 instead of 132 degrees, a clock period late, and the spread of p0 at ss and 500 MHz grew to 3 degrees. The initial conditions now also set the latches as hold low leaves them. At ss and ff with a 500 MHz LO (`signoff sim signoff/kemix.toml lo_timing --corner ss,ff --samples 20 --at flo=500e6`, folder not kept) p0 then reads 131.76 to 132.34 degrees at ff, and every sigma is 0.10 to 0.48 degree.

## The noise bench's LO run

noise_lo.sp releases hold at 3.05 ns and measures the third rising edge of lop0 and los0 after it. With the synchronizer's latency those edges came at 10.5 to 12.5 ns (`signoff sim signoff/kemix.toml noise --corner tt,ss,ff` with a 16 ns run, folder not kept), and at ss the 12 ns run lost its measure and the bench failed. The run now stops at 14.5 ns.

## Design review

A reader given only the specification and the changed plan worked cases at ss and ff with small decks of its own on assumed cells, because the plan gives no latch sizes. Its findings, and what was done:

| Finding | What was done |
|---|---|
| The lo_timing and lo_offset decks start from initial conditions while the synchronizer has no reset with hold low, so the operating point decides en | confirmed on the extracted core (the section above), and both decks now set the latches |
| en's timing against the divider's clock is not budgeted | both clock buffers are two inverters from clk, so st falls with clkt; lo_start counts the starts but does not measure the first pulse's width |
| The first latch settles slowly at ss (a time constant of 290 to 550 ps on the assumed cells), a window of about 3e-7 of a period per release in which the first pulse is cut | no change; no lo_start release is aimed at the latch's balance point |
| hold's rise cuts the clock pulse in progress, and a hold shorter than 2 clock periods leaves the divider half cleared | the datasheet asks for 2 clock periods of hold; lo_start's third release follows a stop 0.24 clock periods after a rising clock crossing, inside a pulse |
| Nothing clears the divider at power-up with hold low, and the sequencer keeps hold low in reset | no change in the circuit or the sequencer; the datasheet asks for hold once before the LO is first used |
| Small reset devices lose to the latches with the clock stopped | the resets are 1 um nfets against 2 um pfet stacks and 4 um pfets against 1 um nfet stacks; lo_start runs with the clock running only |
| The plan gave 1.5 to 2.5 clock periods from the release to en | corrected: en moves 1 to 2 clock periods after the release, and the first clock pulse follows half a period later |
| lo_start's cost | kept at 20 samples at each corner and LO frequency; its cost is in the architecture notes' CPU table |

## Design as kept

The clock gate takes en from four latches, two flip-flops, on a clock buffer of their own (XCS1 and XCS2, 2/4 um, from clk), so clkt's load and edges are unchanged. Each latch is a 1/2 um clocked inverter with a 1/2 um inverter and clocked keeper (the last latch's inverter, XEN, is 2/4 um and drives the clock gate), and hold's rise resets all four through an nfet or pfet on each latch output. The phase slices and the resets take holdb from XIH, now 4/8 um. hold clears s through XST (1 um nfet) and sets sb through XSTP (2 um pfet), with a dummy of each on the other rail.

| Run | What | Result |
|---|---|---|
| The case of the fault | the scratch deck above on the design as kept, ss, 20 samples | all 20 samples started |
| lo_start at 300 MHz | `signoff sim signoff/kemix.toml lo_start --corner tt,ss,ff --samples 20 --at flo=300e6`, by hand, not in CI | all three releases started in all 60 runs; the latest first lop0 pulse came 4.92 ns after hold fell (ss) |
| lo_start in CI | the README's run E | all 120 runs started after all three releases; the latest first lop0 pulse came 3.90 ns after hold fell (ss, 400 MHz) |

The bench costs about 45 s of ngspice a run with 8 cores busy, 5415 CPU seconds (90 minutes) for its 120 runs in run E (the architecture notes' CPU table).
