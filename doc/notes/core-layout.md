# Core layout

The drawn core holds the LO generator and both switch quads in one Magic layout of 160 by 112.2 um. `make core` runs layout/core.tcl, which takes every transistor from the PDK's device generator (one generator call per device size, then placed copies) and wires them with painted boxes and vias. It writes build/core/core.gds and the .mag files beside it. `make core-png` renders the GDS to doc/core_layout.png.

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

XST (1 um nfet from s to vss, gate on hold) and its load dummy XSTD (1 um nfet on sb with gate, source and body on vss) sit in the upper row between the two keepers of the slave latch, in the order XSK2, XSTD, XST, XSK1. Each is an nfet without a pfet, so its output lane runs up through the whole channel. XSTD's gate is tied to its source strip. The hold input reaches XST on a track of its own (the upper row's fifteenth), from the hold inverter's input column, where the hold riser to the top edge now starts.

The divider outputs leave the upper row from the start devices' lanes, s from XST and sb from XSTD. The last lane of s (XSK1) sits over the phase riser of m, which the riser check reports.

## Delay row

The chains have a row to themselves so that the channel between the nfets and pfets holds a single track. Each stage then drives a 2.4 um output lane and the next stage's 1.3 um input column, 3.3 fF in all. The chains run left to right in the order sb, s, m, mb from x = 60 um, with a dummy column (a 2.5 um nfet and a 5 um pfet, every terminal on its own rail) at both ends of every chain. The dummies are XDUN1 to XDUN8 and XDUP1 to XDUP8 in lo_gen.spice. A chain takes its input from the global channel on a met4 riser at its first input column and sends its output back down from its last lane.

The chains' place sets two track lengths against each other. Further right the chain outputs, which load the weak last stage, get shorter and the divider outputs longer. At x = 60 um the divider outputs span 107 um and the chain outputs 76 um.

## Switches

Each switch is one generated nfet of 24 fingers of 5.2 um, which is 124.8 um against the schematic's 125 um (0.16% apart, inside LVS's 1%). The in node takes the 12 inner strips and the out node the other 13. At this gate length the generator puts the gate contacts alternately above and below the fingers, so a met1 bar runs over each row of contacts and two met1 straps at the ends join the bars. Met2 bars over the diffusion collect in and out. The in bar runs on across all four switches of the quad to the axis, and each out drops on met3 to its bbp or bbs port at the bottom edge.

Each quad sits in one deep n-well with an n-well ring tapped to vdd. Inside the ring the p-well has tap strips above and below the switches, joined by met1 at both ends of the quad. The lower strip runs on in met1 to the axis, where the two quads' strips meet under the body label, so both p-wells are the core's body port. The top level holds body at vcm through its own filter (the note on the switch body).

## Matching

Each driver's output lane runs straight down onto the top gate bar of its own switch. The four slices of a quad are copies and the other quad is their mirror image, so the eight LO lines are one wire drawn eight times, with the same switch at the end of each.

The divider outputs s, sb, m and mb all run over one span in the global channel, and so do the chain outputs sd, sbd, md and mbd. In the upper row the four divider tracks are widened to one span as well. Within each group the tracks sit two pitches apart, and a vss shield lies above each group, so every track has a neighbour at the same distance on both sides (holdb below s is static). The shields reach the vss straps at the sides of the core.

Wiring capacitance, from `signoff extract signoff/core.toml core` on the layout of run build/layout3/x (extracted layout, capacitance only, total to every other net):

| Nets | Wiring |
|---|---|
| lop0 to lop3, los0 to los3 | 58.01, 57.94, 57.94, 57.95 fF, each primary line equal to its secondary line |
| rf, gmo | 115.70 fF each |
| bbp0 to bbp3, bbs0 to bbs3 | 30.33 to 30.37 fF, each primary equal to its secondary |
| s, sb, m, mb | 47.44, 47.12, 46.51, 45.89 fF |
| sd, sbd, md, mbd | 26.27, 26.71, 26.70, 26.64 fF |
| delay stage nodes | 3.32 to 3.36 fF |
| phase slice nodes x, y, z | 8.14, 5.49, 11.98 to 12.03 fF |
| holdb, hold, ck, ckb | 60.23, 10.42, 18.30, 19.27 fF |

The LO lines differ by 0.07 fF (0.1%). They carry 26 fF more than with the old slice, nearly all of it in the 20 um strips of the larger last driver. The divider outputs spread over 1.55 fF (3.3%) and carry about 5.5 fF more than before, from the longer phase risers and the start devices' lanes. What is left of the spread comes from the latch itself, where each output's lane and input columns sit beside those of its complement. The divider still toggles at ss with a 1 GHz clock (run build/layout3/off_ss). It stopped once its outputs carried about 52 fF with their tracks one pitch apart.

## Checks

| Check | Result | Command |
|---|---|---|
| DRC, Magic full rules and the PDK's KLayout deck | no errors | `signoff run signoff/core.toml --only drc,lvs --out build/layout3/x` |
| LVS against circuit/core.spice | match | the same run |
| lo_offset, extracted layout | 19.32 to 59.51 degrees, inside 15 to 75 at every corner and frequency | `signoff sim signoff/core.toml lo_offset --corner C -j 2 --out build/layout3/off_C` (see the lo_offset attempts on the drawn core) |
| lo_timing, extracted core of the old phase slice with the other blocks' schematics, 20 mismatch samples at tt | sigma 0.15 to 0.29 degree, against 0.6666 | `signoff sim build/layout2/kemix_core.toml lo_timing --corner tt --samples 20 -j 2 --out build/layout2/timing20` |

The lo_timing row has not been rerun on the core with the resized phase slice and the divider start. The run above uses a copy of signoff/kemix.toml with a [[cell]] entry that gives the core its layout (build/core/{cell}.gds). Its sigmas, in degrees:

| p0 | p90 | p180 | p270 | s0 | s90 | s180 | s270 |
|---|---|---|---|---|---|---|---|
| 0.146 | 0.244 | 0.213 | 0.279 | 0.219 | 0.226 | 0.258 | 0.288 |

## Planted faults

| Patch | What it breaks | Result on a patched copy |
|---|---|---|
| tests/faults/layout_missing_via.patch | leaves out the via that lands los1 on its switch's gate bar | `make core` builds, and lvs fails with the switch gate and the los1 driver on two nets (run build/layout3/via_x in the copy) |
| tests/faults/delay_chain_short.patch | keeps only XDS1 of the chain on s, in lo_gen.spice and in layout/core.tcl alike, and leaves the four stages' place empty | drc and lvs pass (build/layout3/fault_x in the copy), and lo_offset on the extracted layout reads 13.92 degrees for s0 and 14.12 for s90 at ff and 300 MHz, below 15 (build/layout3/fault_off in the copy, `--corner tt,ss,ff -j 2`) |

The short chain is caught at ff and 300 MHz only, by 1.1 degrees. Its other 34 values stay inside 15 to 75 degrees, because the pulse centre of los0 and los1 moves by half the four missing stages' delay. At ss and 500 MHz it also narrows the secondary pulses to 22.3 degrees.
