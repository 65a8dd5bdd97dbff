# Core layout

The drawn core holds the LO generator and both switch quads in one Magic layout of 160 by 122.7 um. `make core` runs layout/core.tcl, which takes every transistor from the PDK's device generator (one generator call per device size, then placed copies) and wires them with painted boxes and vias. It writes build/core/core.gds and the .mag files beside it. `make core-png` renders the GDS to doc/core_layout.png.

## Floorplan

| Band (bottom to top) | Contents |
|---|---|
| Switch row | primary quad on the left, secondary quad on the right, each in its own deep n-well |
| Phase row | the eight phase slices (NAND3, NAND2 and the two driver inverters), each right above its switch, with 20 um tall pfets |
| Global channel | 19 met3 tracks on 29 positions: holdb, s, sb, m, mb, a vss shield, sd, sbd, md, mbd, a second vss shield (each two positions after the one before), then forceb0 to forceb7 |
| Delay row | the four delay chains, side by side, with a one-track channel |
| Upper row | force and hold input inverters, clock buffers and gate, ck/ckb split, both latches, the divider start device and its dummy |

The four phase slices and four switches of one quad are the cell core_half. It is placed twice, as drawn on the left for the primary quad (lop0 to lop3, in = rf) and mirrored on the right for the secondary quad (los0 to los3, in = gmo). The mirror axis runs vertically between the quads, where rf and gmo come in on met2.

## Rows and gates

Every row has a vss rail at the bottom, the nfets with their diffusion tops aligned, a routing channel, the pfets with their bottoms aligned and a vdd rail at the top. Both rails sit on continuous taps. Every device is one finger of 0.15 um length with its gate contact facing the channel. A wide device is drawn as parallel fingers, which LVS merges. For example the 18/120 um switch driver is four nfets of 4.5 um and six pfets of 20 um, and the 4/14 um first driver is one nfet and one pfet.

| Layer | Use |
|---|---|
| li, met1 | generator contacts and strips, rails, jumpers between series devices, gate bars and input columns |
| met2 | output bars and the output lane of each gate, switch in and out bars, LO lines, supply straps |
| met3 | horizontal tracks, in each row's channel and in the global channel |
| met4 | vertical risers from a channel to the global channel and to the input ports |

A gate's inputs are met1 columns from the nfet gate contact up to the pfet gate contact. Its output rises on met2 in a lane at the right of the gate, from the nfet drain bar to the pfet drain bar. A net reaches its met3 track through via1 and via2 on an input column, or via2 on a lane. Series stacks keep the schematic's order, so the NAND input a sits next to the output and c next to vss. The tracks are given by hand in the script. Chained gates, such as the six stages of a delay chain, share one track because their connections never overlap. Before it writes anything, the script checks every pair of met4 risers on different nets for spacing and stops on a clash.

## Phase row

A slice has room for twelve columns under the 16.5 um switch pitch, and the NAND3, the NAND2 and the first driver take six of them. The last driver's 120 um pfet therefore gets six columns of 20 um, which makes the phase row 12 um taller than with the old 40 um pfet. Above 15 um from the vdd rail's tap a pfet breaks the latch-up rule (LU.3), so a second n-tap runs along the row between the channel and the pfet gate contacts. It is tied to vdd by a met1 strap outside the first slice.

The taller row lengthens every phase input riser by 12.7 um, and the LO lanes keep their length because they run from the nfet drains to the bottom of the pfets. Most of the extra LO wiring is inside the driver itself, where each 20 um drain strip runs beside two source strips.

## Divider start

XST (1 um nfet from s to vss, gate on hold) and its load dummy XSTD (1 um nfet on sb with gate, source and body on vss) sit in the upper row between the two keepers of the slave latch, in the order XSK1, XSTD, XST, XSK2. Each is an nfet without a pfet, so its output lane runs up through the whole channel. XSTD's gate is tied to its source strip. The hold input reaches XST on a track of its own (the upper row's fifteenth), from the hold inverter's input column, where the hold riser to the top edge now starts.

The divider outputs leave the upper row from the start devices' lanes, s from XST and sb from XSTD. The last lane of s (XSK1) sits over the phase riser of m, which the riser check reports.

## Delay row

The chains have a row to themselves so that the channel between the nfets and pfets holds a single track. Each stage then drives its output lane and the next stage's input column, 5.4 to 5.6 fF in all with the 5/10 um stages. The chains run left to right in the order sb, s, m, mb from x = 72 um, with a dummy column (a 5 um nfet and a 10 um pfet, every terminal on its own rail) at both ends of every chain. The dummies are XDUN1 to XDUN8 and XDUP1 to XDUP8 in lo_gen.spice. A chain takes its input from the global channel on a met4 riser at its first input column and sends its output back down from its last lane.

The chains' place sets two track lengths against each other. Further right the chain outputs, which load the weak last stage, get shorter and the divider outputs longer. The secondary test-mode inputs (force4 to force7) sit in the upper row at x = 138 um, past the chains' risers.

## Switches

Each switch is one generated nfet of 24 fingers of 5.2 um, which is 124.8 um against the schematic's 125 um (0.16% apart, inside LVS's 1%). The in node takes the 12 inner strips and the out node the other 13. At this gate length the generator puts the gate contacts alternately above and below the fingers, so a met1 bar runs over each row of contacts and two met1 straps at the ends join the bars. Met2 bars over the diffusion collect in and out. The in bar runs on across all four switches of the quad to the axis, and each out drops on met3 to its bbp or bbs port at the bottom edge.

Each quad sits in one deep n-well with an n-well ring tapped to vdd. Inside the ring the p-well has tap strips above and below the switches, joined by met1 at both ends of the quad. The lower strip runs on in met1 to the axis, where the two quads' strips meet under the body label, so both p-wells are the core's body port. The top level holds body at vcm through its own filter (the note on the switch body).

## Matching

Each driver's output lane runs straight down onto the top gate bar of its own switch. The four slices of a quad are copies and the other quad is their mirror image, so the eight LO lines are one wire drawn eight times, with the same switch at the end of each.

The divider outputs s, sb, m and mb all run over one span in the global channel, and so do the chain outputs sd, sbd, md and mbd. In the upper row the four divider tracks are widened to one span as well. Within each group the tracks sit two pitches apart, and a vss shield lies above each group, so every track has a neighbour at the same distance on both sides (holdb below s is static). The shields reach the vss straps at the sides of the core.

Wiring capacitance of the core as now drawn, from the extracted netlist of the README's run D (capacitance only, total to every other net):

| Nets | Wiring |
|---|---|
| lop0 to lop3, los0 to los3 | 57.98, 57.92, 57.92, 57.95 fF, each primary line equal to its secondary line |
| rf, gmo | 115.71 fF each |
| bbp0 to bbp3, bbs0 to bbs3 | 30.33 to 30.37 fF, each primary equal to its secondary |
| s, sb, m, mb | 60.21, 58.69, 58.03, 57.58 fF |
| sd, sbd, md, mbd | 26.73, 27.03, 27.17, 27.51 fF |
| delay stage nodes | 5.44 to 5.64 fF |
| phase slice nodes x, y, z | 8.21, 7.10, 13.81 to 13.86 fF |
| holdb, hold, ck, ckb | 63.77, 13.08, 37.98, 41.89 fF |

The LO lines differ by 0.06 fF (0.1%). The divider outputs spread over 2.6 fF (4.5%), because the wider latch and the clocked keepers put more lanes and columns beside s than beside its complement. With the earlier 3/8 um latch the divider stopped at ss with a 1 GHz clock once its outputs carried about 52 fF with their tracks one pitch apart. The 9/21 um latch drives about 60 fF, and the divider toggles at ss with a 1 GHz clock in every lo_timing sample of run D.

## Checks

| Check | Result | Command |
|---|---|---|
| DRC, Magic full rules and the PDK's KLayout deck | no errors | `signoff run signoff/core.toml` in the README's run D |
| LVS against circuit/core.spice | match | the same run |
| lo_offset, extracted layout | 21.29 to 61.96 degrees, inside 15 to 75 at every corner and frequency | the same run |
| lo_timing, extracted core with the other blocks' schematics, 20 mismatch samples | sigma 0.11 to 0.18 degree at tt and 400 MHz, 0.14 to 0.22, 0.33 to 0.45 and 0.09 to 0.15 degree at tt, ss and ff and 500 MHz, against 0.6666 | `signoff run signoff/kemix.toml` in run D |

## Planted faults

| Patch | What it breaks | Result on a patched copy |
|---|---|---|
| tests/faults/layout_missing_via.patch | leaves out the via that lands los1 on its switch's gate bar | `make core` builds, and lvs fails with the switch gate and the los1 driver on two nets (run build/layout3/via_x in the copy) |
| tests/faults/delay_chain_short.patch | keeps only XDS1 of the chain on s, in lo_gen.spice and in layout/core.tcl alike, and leaves the six missing stages' place empty | drc and lvs pass on a patched copy (`signoff run signoff/core.toml --only drc,lvs` there), and lo_offset on the extracted layout reads 13.64 degrees for s0 at ff and 300 MHz, below 15 (the faults check of run D's signoff/core.toml) |

The short chain is caught at ff and 300 MHz, by 1.4 degrees, and at ss and 500 MHz, where los1 no longer rises within the measured period and the run gives no value.