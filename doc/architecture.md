# kemix architecture notes

The plan of record is the kemix architecture (blocks, ports, operating point, budgets and
measurement definitions). This page lists where the first transistor-level cut departs
from it, and why. Figures here come from the schematic, from the runs named in the
README's results table.

The changes to the servo, the TIA's common-mode loop and shunt capacitors, the delay
chains, the test-mode derivation, the noise-figure definition, power-up and the benches
were reviewed the same way as the plan, and the findings are in the design review table
(cases 15 to 19). The changes made after that review (the low-noise TIA topology, rbias
at 200 kohm, the primary shunt capacitor, the TIA's common-mode neutral current, the
bias argument, the six-stage delay chains, phases placed by pulse centres, the divider
start and pulse widths, and the drawn core) were reviewed again, and the findings are in
the same table from case 20 on. The servo trim and vcm changes at the end of this page had
a review of their own (cases 24 to 26), and so did the split of the hrr sample's decks
and the other cuts of CI time (cases 35 to 42). The switch body, the Gm gate clamps, the
pad bench, the derivation's conduction windows and the model's input conductance were
reviewed the same way (from case 46 on), and so was the hold synchronizer (case 54, and
the note on the divider's start from hold).

## Changes to the plan

### Gm cell servo senses gmo

The servo's sense port is wired to gmo, the Gm cell's own output, instead of the
secondary TIAs' input common mode. In hold the secondary switches are open, so a servo
that watched the TIA inputs would have no loop at all, and the Gm cell's imbalance would
drift gmo to a rail before the first secondary dwell. Sensing gmo through a 1 Mohm and
3 pF filter (50 kHz) keeps the loop closed in all three load cases of gmo: normal
operation (about 1.6 kohm to vcm, the common-mode resistance of the one secondary TIA
input that a switch connects at any instant), hold with every switch open (no DC path),
and one secondary switch forced (about 60 ohm, Zbb_s/2). The
servo is a 50 nA PMOS-pair integrator on 32 pF driving an NMOS trim current, turned
round by a 1:1 mirror, into a small PMOS replica that sets the Gm cell's PMOS gate bias.
The replica also carries a fixed half of ibias, so the trim (0 to about 24 uA) is
centred on what the corner needs, with room for a 24 mV threshold shift on the Gm NMOS
both ways at tt, ss and ff. It crosses at 1 to 7.6 kHz.

### TIA common-mode loop changes with hold

With hold low the CMFB senses the outputs through 1.8 kohm resistors. With hold high it
senses the inputs through 50 kohm resistors, so one forced input is a virtual ground, and
the loop gains a second stage: the PMOS load reference stops being a diode and the load
gate node becomes high impedance, compensated by 1.35 pF Miller capacitors from each
output. A forced input then presents (Zbb + Zcm)/2, with the common-mode impedance Zcm
held to under a tenth of Zbb at 1 MHz, so the test-mode derivation takes a forced input
as Rsw + Zbb/2. A lag network (12 kohm, 2.6 pF) in the input sense path raises the hold
loop gain below 5 MHz. The CMFB error amplifier's pair is pfet_01v8_lvt, because a
pfet_01v8 with its gate at 0.5 V has no headroom at 1.62 V.

### TIA input shunt capacitors

Each TIA input has a MIM capacitor to vss (14.2 pF primary, 20 pF secondary), so that
each baseband node is nearly shorted at the LO harmonics, which the mixer-first LTI model
assumes. In hold the capacitors are opened by 3 ohm switches, because they cost the hold
loop its phase margin and are not needed with the LO stopped.

### TIA amplifier topology

The plan's resistive first-stage load is kept, but its gain no longer comes from NMOS
devices with positive feedback: in this kit an nfet_01v8 makes about 2.3 times 4kT gm of
channel noise, and those loads were 90% of a TIA noise of 20 nV/rtHz. The first stage
is now a pfet_01v8_lvt pair (1000/0.5 um in 10 fingers, 1 mA tail, 7.0 mS a side)
into 765 ohm res_high_po loads that meet at a common node, which two NMOS with their
gates on the outputs sink, so their noise is common mode only. The first-stage gain is
about 4, with the pair's own 2.6 kohm output resistance in parallel with the loads.
The second stage is NMOS common source (225/0.5 um, mirrored from the first
stage's sinks) with CMFB-controlled PMOS loads and 870 ohm output sense resistors, for a
gain of about 3. A 1.3 pF Miller capacitor with 640 ohm in series on each side puts the
open-loop pole near the 21 MHz feedback pole, so Zbb stays flat from 1 to 10 MHz. The
open-loop gain is about 21 (25 to 27 dB over the locked and the crossed corners) with its
pole at 14 to 23 MHz. The feedback is
4.7 kohm and 1.6 pF for the primary TIAs and 1.6 kohm and 1.95 pF for the secondary
ones. Each TIA draws 3.8 mW at tt (2.3 mW at ss, 6.1 mW at ff), and its input-referred
noise with 240 ohm from each input is 2.6 nV/rtHz at tt.

Because the Miller capacitor left out of one TIA still leaves tia_stability met (84
degrees at tt; it shows only in Zbb and zforced_ratio, which have no row), the planned
TIA fault becomes a part of the hold-mode common-mode loop left out of one TIA, to be
caught by cmfb_stability. With the previous TIA cut, leaving out the lag capacitor took
that margin from 57 to about 20 degrees; the fault is chosen and checked again when it is
built.

### Secondary delay from plain inverters

Each of the four delay chains is eight inverters of 5/10 um, built as four two-stage
sections, as the plan has it. On the drawn core each stage node carries about 5.5 fF and
each chain output about 27 fF, and the 5/10 um stages are sized so that this wiring adds
little to the delay. An earlier cut used six stages of 2.5/5 um, whose
wiring added about half of the schematic's delay. The wider stages halve each stage's
threshold spread and give the secondary phase slices sharper edges, which the LO timing
at ss and 500 MHz needed ("LO timing over the whole band" below). The extracted core
reads 21.3 to 62.0 degrees over the locked corners and 300 to 500 MHz, and the schematic
alone 16.97 degrees at ff and 300 MHz, so the row is judged on the extracted core. Fast
transistors at 1.98 V and -40 C give the shortest delay, 17.97 degrees at 300 MHz, 20%
inside the limit (the crossed-corner note). The record of the earlier attempts is in the
note on lo_offset on the drawn core.

### Phase position by pulse centre

A phase's position is the centre of its pulse (the mean of its rising and falling
crossings at vdd/2), not its rising crossing. The phase of a 25% pulse's fundamental and
of its harmonics, which is what the equalizer sees, is set by the centre, and the falling
edge has its own mismatch. lo_timing and lo_offset also print each pulse's width and the
least gap between adjacent pulses. The reference is still the clock input's rising
crossing.

### Divider start and pulse width

The whole-receiver decks started the divider with initial conditions on its inner nets,
which the drawn core's flat netlist names differently. hold also sets the divider to a
known state (an NMOS on s to vss gated by hold and a PMOS on sb to vdd gated by its
complement, each rail with a dummy of the other's device), so a bench holds hold high for
the first few nanoseconds, lop0 is the first pulse after the divider's first clock
pulse, and the phase order after test mode is known. On the drawn core the pulses at ss
were only 66 degrees wide at vdd/2 at 400 MHz (gap 109 ps), against 83 degrees at ff,
because the phase slice falls faster than it rises by design and the gap grows with the
delay. While no switch conducts, the antenna sees only the RF node's capacitance, and S11
at ss fell to -7.5 dB on the extracted core. The phase slice is resized for wider pulses
at ss. The overlap of adjacent switches at ff that the switch body on vcm brought is
described under "Switch body on vcm".

### Hold synchronizer

hold comes from the test sequencer's 8 MHz domain, so it can fall anywhere in the LO
clock's period. The plan gates the divider's clock with hold directly, and the clock gate
took hold's complement from the inverter that also enables the eight phase slices. At ss
that 1/2 um inverter took about 1.7 ns to rise into 108 um of gate and often crossed the
gate's threshold during a clock pulse, so the gate passed a runt. A runt half switches
the slave, and the divider can then settle with s and sb both high and m and mb both low,
a state that the latches write again every period, so the LO never starts. With hold
falling 1.0 to 1.1 ns into an 800 MHz clock, 7 of 20 mismatch samples at ss never started
(the note on the divider's start from hold).

The clock gate now takes its enable, en, from a two-flip-flop synchronizer. Its four
latches run on a clock buffer of their own (two 2/4 um inverters from clk), so clkt keeps
its load and edges, and each latch is a clocked inverter with a clocked keeper. hold's
fall passes the first latch while the clock is high and reaches en just after a falling
clock edge, 1 to 2 clock periods after the release, and the first clock pulse follows
half a period later. Both clock buffers are two inverters from clk, so st falls with
clkt, and en moves only after the last latch and its inverter have switched, while the
clock is low. Every clock pulse therefore reaches the divider whole. A latch that catches hold on its
edge has a further clock period to settle before en can move. hold's rise resets all
four latches at once through small devices on their outputs, which stops the clock within
a fraction of a period, and because each latch then holds its reset value, nothing left
in the latches can reach en after hold falls again. The phase slices take their enable
from a 4/8 um inverter, which is high before the divider's first clock pulse. The keepers
alone took several nanoseconds to set sb at ss, so hold sets sb through its own PMOS as well as
clearing s, and 2 clock periods of hold clear the divider at every corner.

After a release lop3 and los3 are high from the slices' enable until the first clock
pulse, and lop0 comes next. The lo_start bench releases hold three times in one run, 0.57,
0.90 and 0.23 clock periods after a rising crossing of the clock input, with hold high
for 2 clock periods between, and counts the releases after which the primary phases rise
in the order 0, 1, 2 and the secondary ones 0, 1, after at most one pulse of phase 3. The
row lo_start asks for all three at tt, ss and ff with a 400 and a 500 MHz LO, over 20
samples each. The lo_timing and lo_offset decks still start the divider from initial
conditions, which also set the synchronizer's latches as hold low leaves them. Without
those, the operating point left the clock gate shut in some samples, and at ff and 500 MHz
five of 20 samples started a clock period late, 180 degrees off.

### Drawn core

The core (lo_gen and both switch quads) is drawn by one Magic script from the kit's
device generators and loses its schematic wire estimates. Every row that simulates the
core (the whole-receiver rows, lo_offset and lo_timing) is judged on its extracted
netlist, capacitance only. In run E's extracted netlist the eight LO lines carry 57.9 to
58.0 fF each to every other net, the RF node and gmo about 116 fF, and the divider outputs
58.0 to 62.2 fF. The quads' p-wells are the core's body
port, labelled on met1 where the two quads' tap strips meet at the axis.

### Test-mode derivation

The tone level is read at the RF port in the last microsecond before the first dwell,
with every switch open, and gives the test current (V_open - V_port)/Rs in each primary
dwell. A primary dwell then gives Rsw + Zbb/2 and the transimpedance of its half of the
TIA. A secondary dwell gives Gm times its current division times the secondary
transimpedance, and the division in test mode is Rout/(Rout + Rsw + Zbb_s/2).

The normal-operation gains are not taken from the closed-form LTI model, because its
held-node assumption needs baseband capacitors several times larger than the 10 pF or so
used here (at 400 MHz that is 40 ohm, not a short), which puts the closed form 0.4 to
0.9 dB off.
Instead the derivation integrates the ideal switched network over whole LO periods: the
antenna through Rs, the RF node's capacitance, four 25% switches of Rsw into TIA inputs
modelled by their input resistance (from the primary readings) and capacitance, and an
ideal Gm with Rout and the gmo capacitance steering into the secondary inputs through the
delayed windows. The IF switch currents of that network, times the per-phase
transimpedances and transfers read in test mode, give each phase's contribution (cs) and
each pair's gain.

The fixed design constants are Rs = 50 ohm, Rsw = 8.25 ohm, the RF node's 1.36 pF, the
primary TIA's input capacitance as seen at the IF (9.8 pF), the secondary TIA's input
resistance (104 ohm) and capacitance (23 pF), the Gm cell's Rout (322 ohm) and gmo
capacitance (0.76 pF), the Gm ratio between 410 MHz and 1 MHz (1.0), the secondary
offset (243 ps), each TIA's transimpedance at 10 MHz over 1 MHz (0.900 primary, 1.007
secondary), and the share of its quarter in which a switch conducts (0.923 primary,
0.907 secondary, "Conduction windows in the derivation" below). They come from the
blocks' own simulations at tt with the bias block's current, never from a run at the
corner being judged. The TIA figures are tia_loop's at tt (the input capacitance and
resistance from zbb_ohm and zbb_deg, the ratios from zt_ratio), Rsw is switch_ron's at
tt, and the RF node, gmo, Rout, the offset and the conduction shares are the model's
parameters at tt (the crosscheck bench's wanted.params).

### Noise figure definition

Ns is the source's noise at fLO +/- 10 MHz only. The source's noise folded from every
other harmonic (the grid runs to 1001 fLO), each switch's windowed noise, the Gm cell's
output noise on the same grid, and the TIAs' output noise all go into N. The weights are
noise-only MMSE weights, h = N^-1 cs. With noiseless switches, Gm cell and TIAs and the
primary path alone, this gives the 0.91 dB folding floor.

### Power-up of the TIAs

bias_startup ramps the bias block and the four TIAs together and counts a start only
once every TIA output lies within 20 mV of vcm. Each TIA carries two 6 uA keep-alive
sources, so the second stage draws current even while the input pair is cut off, and
the CMFB owns all of the PMOS load current, so it can pull latched outputs back down.

### Benches

The receiver run is 200 ns, measured over its last 100 ns (one IF period; the outputs
settle in under 100 ns). The IIP3 run adds a -50 dBm reference at 390 MHz, which lands at
+10 MHz in I+jQ while the third-order product of the 490 and 570 MHz tones lands at
-10 MHz, so one run gives both. The sequencer's switch-select port is force_sw[7:0],
because force is a reserved word in Verilog.

### Bias current spread

The beta multiplier gives 13.8 uA at ss and 28.8 uA at ff. The Gm cell's current follows
it (2.2 mA at ss, 4.7 mA at ff), and so do the TIAs' tails. This spread is the
resistor's (res_high_po reads 1.17 and 0.84 times tt at ss and ff), so a weak-inversion
delta-Vgs reference, which was tried, spreads as much. What has to hold is the TIA's
loop gain. Its input pair is in weak inversion behind the TIA's own delta-Vgs mirror, so
its gm goes as 1/R like its loads. The gain loss at ff came from the pair's drain room
instead, and the CMFB's neutral current (XMEO, 4.6 times its diode) now keeps the input
level within 14 mV of vcm at every corner.

### Benches take the bias block's outputs

Every block bench biases its block from the bias block at the corner, with no ideal
current or vcm source, and the noise and test-mode decks are plain deck files under
bench/ that the commands fill in. A bench that drives several copies at once gives each
copy its own bias block, because a shared vcm would couple them.

### TIA input pair length

The input pair is 0.5 um long, where the first cut used 0.35 um. The pair's drains sit at
the Vgs of the first-stage sinks, and the lvt pair's Vsg falls much faster with fast
transistors and heat than the sinks' Vgs does. With fast transistors at 1.62 V and 85 C
the short pair was left at its Vdsat, the open-loop gain fell to 19 dB and the receiver's
S11 to -6.9 dB. The longer pair keeps 0.25 V of drain room there and a quarter of the
output conductance. Its width went from 1400 to 1000 um to keep the gate area that the
hold loop sees, and the loads from 840 to 765 ohm to keep the gain at tt. The record is in
the note on the TIA at the crossed corners.

### Servo trim centred on the corner's balance

The servo's trim was one-sided: a fixed 0.75 ibias into the PMOS replica and an NMOS trim
of 0 to 15 uA on 30 kohm straight into pbias. The replica's current follows the
inverter's NMOS current (their ratio stays within 143 to 172 over the corners and the
crossings), while the fixed part followed ibias, which runs 2:1. The balance therefore
sat near the top of the trim at ss, where pbias is only 0.37 V and the degeneration used
all of it, and near zero at ff, so a 3 sigma Gm imbalance of one sign was left
uncorrected at each end. The fixed part is now half of ibias and the trim (0 to about
24 uA) is turned round by a 1:1 mirror into pbias, so the trim device has its drain
high above pbias; the trim device and the turn-round PMOS are lvt because the servo's
output stops near 1.07 V at ss and 85 C. A 12 mV shift on the Gm NMOS either way leaves
gmo within 5.3 mV of vcm in hold at tt, ss and ff and 8.2 mV at the crossings (gm_trim),
the servo keeps at least 64.8 degrees of margin (62.3 at the crossings), and gmo is within
3 mV of its final level 0.6 ms after the supply ramp. These are schematic figures of the
Gm cell with the bias block: the clean-clone CI of 9e35491 at tt, ss and ff, and
build/vcm/x_gm_trim2 and build/vcm/x_gm_loop at the crossings; the settling was read from
gm_loop's supply ramp at tt, ss and ff (build/final/gl_tt, gl_ss, gl_ff). gm_trim is a bench of its own with a row of the project's own,
gm_trim_offset (at most 10 mV).

### vcm at 0.46 V

vcm came out at 0.503 V at ss, which left the switches 1.117 V of gate drive at 1.62 V,
and S11 at ss on the drawn core missed -9 dB by 0.006 dB. The bias block's divider to
ground is now 24 kohm (was 30), which puts vcm at 0.460, 0.462 and 0.465 V at ss, tt and
ff in the whole receiver, so a switch sees 1.16 V of gate drive at ss. S11 at ss on the
drawn core reads -9.36 dB (input impedance 68.6 - 38.1j ohm), and tt and ff -12.68 and
-13.01 dB (core extracted, other blocks schematic, the clean-clone CI of 9e35491). The Gm NMOS, which runs at gmo, still has at least 0.29 V above its Vdsat (ss at
1.62 V and 85 C, hold, operating point of the gm_trim deck, schematic, build/vcm/x_gm_trim). The TIA input pair loses
room, because its source follows vcm while its drains sit at the sinks' Vgs. At fast
transistors, 1.62 V and 85 C its source-drain voltage falls from 0.23 to 0.21 V, still
0.09 V above its Vdsat (operating point with the bias block, build/vcm/pair), the
open-loop gain falls from 25.2 to 24.6 dB and the primary Zbb rises from 288 to 301 ohm
(tia_loop, schematic, build/analog2/tl_e before and build/vcm/x_tia_loop after).

### Model

The model (model/kemix_model.sv, built by `make model` under Verilator) follows the
dual-path 4-phase system model of the reference dissertation (Chapter 3, "Dual-path
4-phase receiver"). Each pair's output for a tone near k fLO (k = 1, 3, 5) is its IF
phasor, the sum over the LO harmonics of the switch Fourier coefficients times the RF
node's components, times the Gm cell's gain at that frequency for the secondary path,
times the TIA's transimpedance at 10 MHz, plus seeded noise with the noise bench's 4 x 4
output matrix. What the closed form of the plan leaves out moved the gain by 0.5 to 1.4 dB
(the attempts are in the note on the model's agreement), so the RF node and gmo are each
solved as a switched network on a grid of 81 harmonics (the LTI model of the mixer-first
input, Chapter 4), with these parameters from one deck of the sample:

| Parameter | Block simulation |
|---|---|
| switch conductance windows | LO transient of the whole receiver: each gate's crossings of 1.0 V (vcm plus the switch's threshold) and of 80% of the overdrive, extended to a trapezoid, because the triode conductance follows the overdrive |
| Rsw | one switch fully on, .ac at the LO |
| RF node conductance and capacitance | the receiver's port admittance at 410 MHz with the clock stopped and s0 forced, so gmo carries its normal load (1.86 pF at tt) |
| TIA input at the IF, transimpedance | the noise bench's TIA copies at 10 MHz (differential and common-mode drive) |
| TIA input capacitance at the LO harmonics | the same copies at the LO (about 15 pF primary, 21 pF secondary) |
| Gm at fLO, 3 fLO and 5 fLO plus 10 MHz, Rout | the noise bench's Gm copies |
| output noise | the noise bench's method (.noise of each block, ideal windows) |

A baseband node is held by its TIA's input capacitance at the LO harmonics, not shorted.
The held-node closed form put the primary gain 0.6 dB high, and ignoring the switch's
edges put the RF node's voltage 1.1 dB low, which the secondary path carries.
With hold high the model passes a tone at the RF port through the forced switch alone
(Rs, Rsw and Zbb/2 into the TIA, or Gm, Rout/(Rout + Rsw + Zbb_s/2) and the secondary
TIA), which the sequencer's testbench uses.

### HRR bench

Each hrr sample runs its block simulations in three ngspice processes with the sample's
mismatch. The first holds the noise bench's block copies alone and runs their analyses.
The second holds the whole receiver and finds its operating point in hold by gmin
stepping (plain Newton fails from nothing, so the deck skips it with noopiter). The
third holds the same receiver and starts every operating point from a .nodeset of all
the nodes of that hold point. It reads the RF node's admittance, the nine test-mode
states as .ac runs (the open port and each forced switch, with the clock stopped), and
a 13 ns LO transient of the whole receiver at 400 MHz (hold released at 3.05 ns, then
four LO periods; the windows are read in the third, so the last edge read comes about
2 ns before the end, and a missing crossing fails the run). Each state's operating point then
converges in about 20 Newton iterations instead of 700 to 900 of gmin stepping. A
fourth, short process runs the core with the LO bench's loads and the mismatch switched
off, for the nominal phases.

ngspice draws mismatch in the order in which it expands the instances, so the second and
third decks are built from one template and differ only in their options, the .nodeset
and the control lines. The third deck first finds the hold point again from its
.nodeset, and the bench fails when any node differs from the second deck's by more than
four times Newton's own tolerance at that node (1e-3 of its voltage plus 1 uV). Over the
69 receivers of the clean-clone CI of abd173d the same draw stayed within 0.4 of that bound, worst at a node of
the stopped delay chain near the supply (1.4 mV), while two samples' draws differ by 50
to 100 times it. The
block copies' deck sets a seed of its own ahead of the corner's header (ngspice keeps the
first seed it reads and warns of the second), the sample's seed plus 100003, above any
sample's, so the copies share no random numbers with any receiver. A sample therefore
combines two draws, as it did when the copies ran in the receiver's process: the TIAs'
and the Gm cell's transfers and noise come from the copies, and the windows and the
test-mode readings from the receiver. cs takes each pair's magnitude from the test mode (the
derivation's pair gains) and its phase from the model run with the nominal windows. Ru
is the covariance of the model's outputs over 100 us with the interferer (-30 dBm at
3 fLO + 10 MHz, then 5 fLO + 10 MHz) and noise, and h = Ru^-1 cs. HRR is the wanted
tone's gain on its own side of h^H u against the interferer's gain on both sides, from
model runs at the same level. Before equalization the weights are the primary pair's cs
alone.

### Cross-check and the fault on the model

crosscheck runs the same deck without the test-mode states at each corner, the model
with the wanted tone at -50 dBm, and the receiver bench's transient, and prints the
worst pair's difference. The delay-chain fault is caught on the model by an own row,
model_offset, on the secondary offset that the model takes from the drawn core's LO
transient at 300 MHz (kemix/model_lo.py), which also prints HRR3 and HRR5 before and
after an equalizer with the model's own signature. The row runs at tt, ss and ff,
because the fault moves the offset at tt from 25.0 to 18.0 degrees, still inside 15 to
75, and crosses the limit only at ff, as lo_offset does on the core.

### Test mode by .ac

The testmode bench also runs the nine forced states as .ac analyses and prints the
largest difference of the derived cs magnitudes from the transient's
(ac_reading_difference_db), at tt, ss and ff.

### Switch body on vcm

Each switch quad sits in an isolated p-well inside a deep n-well tied to vdd. The p-well
is the core's body port, and the top level holds it at vcm through 100 kohm with 5 pF of
MIM to vss. With the p-well on vss the switches carried 0.46 V of back bias, so their
on-resistance at ss was 12.9 ohm against 10.5 ohm on vcm (switch_ron prints 8.25, 10.46
and 7.94 ohm at tt, ss and ff). The filter is there because the LO edges reach the
p-well through the switches' gate-to-body capacitance. Tied straight to vcm, vcm carried
9.3 mV peak to peak at ss, and vcm is the reference of the TIAs' common-mode loops and the
servo. With the filter it carries 0.1 to 0.3 mV (vcm_ripple_mv in the receiver bench).

The body tie also lowers the switches' turn-on level, to about 0.9 V at tt, 1.0 V at ss
and 0.8 V at ff. The phase slices were sized for a 10 ps gap at that level at ff with the
body on vss. With the body on vcm and the divider of the LO timing change, adjacent
primary switches at ff conduct together for 10 to 19 ps at 0.8 V (3 to 12 ps at 0.9 V) on
the receiver's LO transient at 400 MHz, the secondary ones for 3 to 13 ps, and at tt the
gaps at 0.9 V are 1 to 14 ps (primary) and 9 to 24 ps (secondary), run D. The
plan asks for no overlap at any corner, so this is a departure from it. We kept it
because the rows that the overlap could move are met at ff with margin (gain, S11, image
rejection and the noise estimate), and because reopening the gap narrows the pulses at
ss again, where the test mode is short. A faster rising path that widened the
ss pulses further (S11 at ss -10.6 dB) made adjacent switches conduct together for about
35 ps at ff and 10 ps at tt, and was not kept (the note on S11 at ss).

### Gm cell gate clamps

The Gm cell's gates follow the RF pin through 4 pF and are biased through 1 Mohm, so only
the gate oxide stopped a charged-device discharge there. Each gate has an off nfet to vss
and an off pfet to vdd, 10/0.5 um, behind the pad's own ESD protection. They add 22 fF to
the cell's input. The note on the clamps gives why not the kit's diodes and why 0.5 um.

### RF port with a pad

The receiver_pad bench puts the kit's analog ESD pad cell and a 1 nH bond wire between
the antenna's DC block and rf, and reads S11 on the board side of the wire (own row
s11_pad, at most -9 dB at every corner). The kit's pad netlist gives its diodes' area
and perimeter in layout units, so the bench sets each of the ten diodes to 50 um2 and
102 um, which gives 0.40, 0.43 and 0.36 pF at tt, ss and ff.

### Conduction windows in the derivation

A switch conducts only while its gate is above vcm plus its threshold, which covers
about 92% of each quarter at tt, 85% at ss and 94% at ff on the primary quad (91%, 83%
and 93% on the secondary, at a 0.9 V turn-on level on the receiver's LO gates at 400 MHz
in run D). The voltage-driven primary path loses more of its current to
a narrow window than the Gm cell's current-driven secondary path, so the
secondary-to-primary ratio rises as the windows narrow, by about 1.1 dB for the earlier
divider's step from tt to ss (0.91 to 0.78 of a quarter) in the derivation's own network. The derivation's switches now conduct for the tt share of
each quarter, centred on it. The test mode cannot see the share at other corners,
because the LO is stopped while it reads, so the row stays short where the share differs
most from tt.

### Model input conductance

The model's TIA inputs at the LO harmonics were a capacitance. The shunt MIM sits behind
its 3 ohm hold switch, so the input also has a conductance that grows as the square of
frequency, and the model now takes both from one input's admittance at fLO. Without it,
and with the noise bench's TIA copies taking every parameter of the cell (the primary
copy had fallen back on stale defaults of its own), the model read the secondary pairs
about 0.5 dB under the transistors at tt.

### LO timing over the whole band

The plan budgets each phase's spread at 400 MHz, but the LO timing row binds from 300 to
500 MHz at every corner, and ss at 500 MHz is the hardest case. There the divider and the
phase slices run the 1 GHz clock close to their speed limit, and each picosecond of edge
spread is 0.18 degree. The earlier divider missed the row at ss and 500 MHz on every phase
(sigmas of 0.58 to 1.22 degree). Its largest contributors were the 8 um latch pfets and
the cross-coupled 0.5/0.7 um keepers, which fought every latch edge and carried a
threshold sigma of about 44 mV.

Each keeper is now a clocked inverter that is off while its latch is transparent, so it
only holds the state with the latch opaque and the clock stopped. The latch devices are
9 um (nfet) and 21 um (pfet), and the clock gate and split are twice their earlier size
to drive them. The latch nfets narrow the pulses and the pfets widen them, more at ff
than at ss, so the two were scaled together to widen ss while ff stays where it was. The
NAND2 and first driver of each phase slice grew as a pair (5/6 and 5/20 um), which moves
both edges of a pulse and leaves its width. The rows lo_timing_500_p0 to
lo_timing_500_s270 hold the figure at 500 MHz at tt, ss and ff. The attempts are in the
note on LO timing at 500 MHz.

### CPU time

Every ngspice deck ends its control block with `rusage all`, and `python3 -m
kemix.cpu_table build/signoff/kemix` sums the logs of a signoff run. The table below is
run E (the clean-clone CI of cadb5b9, `bash .ci/run`, every check of both
configurations), CPU seconds of ngspice with all 8 cores busy. Reading the circuit is the
netlist's loading, expansion and parsing; operating points include each analysis's own,
and a .noise analysis with its operating point.

| Bench | Fault | Runs | ngspice processes | Reading | Operating points | Analyses | In all |
|---|---|---|---|---|---|---|---|
| lo_start | | 120 | 120 | 381 | 257 | 4778 | 5415 |
| hrr | | 60 | 240 | 753 | 855 | 2198 | 3806 |
| lo_timing | | 80 | 80 | 232 | 279 | 2467 | 2978 |
| testmode | | 3 | 12 | 41 | 43 | 1753 | 1837 |
| receiver | | 3 | 3 | 11 | 15 | 1407 | 1433 |
| crosscheck | | 3 | 12 | 34 | 39 | 1352 | 1425 |
| receiver_pad | | 3 | 3 | 14 | 16 | 1274 | 1304 |
| testmode_imbalance | | 4 | 4 | 18 | 15 | 699 | 732 |
| iip3 | | 1 | 1 | 3 | 6 | 490 | 499 |
| lo_offset | | 9 | 9 | 30 | 36 | 266 | 332 |
| bias_startup | | 6 | 6 | 5 | 0 | 199 | 205 |
| tia_loop | | 3 | 3 | 23 | 125 | 45 | 193 |
| noise | | 3 | 6 | 16 | 23 | 129 | 168 |
| model_lo | | 3 | 9 | 32 | 38 | 77 | 146 |
| gm_loop, gm_trim, switch_ron | | 9 | 9 | 5 | 5 | 3 | 13 |
| tia_loop | tia_hold_compensation | 3 | 3 | 24 | 140 | 53 | 218 |
| model_lo | delay_chain_short_model | 3 | 9 | 26 | 29 | 72 | 127 |
| lo_offset (signoff/core.toml) | | 9 | 9 | 35 | 48 | 332 | 415 |
| lo_offset (signoff/core.toml) | delay_chain_short | 9 | 9 | 29 | 37 | 275 | 341 |
| all | | 334 | 547 | 1712 | 2005 | 17870 | 21587 |

A lo_start run costs about 45 s of ngspice on average, an hrr sample about 63 s, and a
lo_timing sample 27 to 43 s of analysis. The receiver's transient (the receiver and
receiver_pad benches, the testmode bench's RF-tone check and crosscheck at each corner,
and iip3) is the largest single run, thirteen runs of 415 to 495 s. The whole of `make
test` took 3140 s, and the shell's `times` gave 365 CPU minutes (358.7 user and 6.5
system), of which the ngspice logs account for 360. The causes, the cuts and what was
tried are in the note on CI time.
