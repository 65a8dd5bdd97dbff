# Core layout

The drawn core holds the LO generator and both switch quads in one Magic layout of 160 by 98.8 um. `make core` runs layout/core.tcl, which takes every transistor from the PDK's device generator (one generator call per device size, then placed copies) and wires them with painted boxes and vias. It writes build/core/core.gds and the .mag files beside it. `make core-png` renders the GDS to doc/core_layout.png.

## Floorplan

| Band (bottom to top) | Contents |
|---|---|
| Switch row | primary quad on the left, secondary quad on the right, each in its own deep n-well |
| Phase row | the eight phase slices (NAND3, NAND2 and the two driver inverters), each right above its switch |
| Global channel | 19 met3 tracks on 29 positions: holdb, s, sb, m, mb, a vss shield, sd, sbd, md, mbd, a second vss shield (each two positions after the one before), then forceb0 to forceb7 |
| Delay row | the four delay chains, side by side, with a one-track channel |
| Upper row | force and hold input inverters, clock buffers and gate, ck/ckb split, both latches |

The four phase slices and four switches of one quad are the cell core_half. It is placed twice, as drawn on the left for the primary quad (lop0 to lop3, in = rf) and mirrored on the right for the secondary quad (los0 to los3, in = gmo). The mirror axis runs vertically between the quads, where rf and gmo come in on met2.

## Rows and gates

Every row has a vss rail at the bottom, the nfets with their diffusion tops aligned, a routing channel, the pfets with their bottoms aligned and a vdd rail at the top. Both rails sit on continuous taps. Every device is one finger of 0.15 um length with its gate contact facing the channel. A wide device is drawn as parallel fingers, which LVS merges. For example the 15/40 um switch driver is three nfets of 5 um and five pfets of 8 um, and the 12 um pfet of the first driver is two of 6 um.

| Layer | Use |
|---|---|
| li, met1 | generator contacts and strips, rails, jumpers between series devices, gate bars and input columns |
| met2 | output bars and the output lane of each gate, switch in and out bars, LO lines, supply straps |
| met3 | horizontal tracks, in each row's channel and in the global channel |
| met4 | vertical risers from a channel to the global channel and to the input ports |

A gate's inputs are met1 columns from the nfet gate contact up to the pfet gate contact. Its output rises on met2 in a lane at the right of the gate, from the nfet drain bar to the pfet drain bar. A net reaches its met3 track through via1 and via2 on an input column, or via2 on a lane. Series stacks keep the schematic's order, so the NAND input a sits next to the output and c next to vss. The tracks are given by hand in the script. Chained gates, such as the six stages of a delay chain, share one track because their connections never overlap. Before it writes anything, the script checks every pair of met4 risers on different nets for spacing and stops on a clash.

## Delay row

The chains have a row to themselves so that the channel between the nfets and pfets holds a single track. Each stage then drives a 2.4 um output lane and the next stage's 1.3 um input column, 3.3 fF in all. The chains run left to right in the order sb, s, m, mb from x = 60 um, with a dummy column (a 2.5 um nfet and a 5 um pfet, every terminal on its own rail) at both ends of every chain. The dummies are XDUN1 to XDUN8 and XDUP1 to XDUP8 in lo_gen.spice. A chain takes its input from the global channel on a met4 riser at its first input column and sends its output back down from its last lane.

The chains' place sets two track lengths against each other. Further right the chain outputs, which load the weak last stage, get shorter and the divider outputs longer. At x = 60 um the divider outputs span 107 um and the chain outputs 76 um.

## Switches

Each switch is one generated nfet of 24 fingers of 5.2 um, which is 124.8 um against the schematic's 125 um (0.16% apart, inside LVS's 1%). The in node takes the 12 inner strips and the out node the other 13. At this gate length the generator puts the gate contacts alternately above and below the fingers, so a met1 bar runs over each row of contacts and two met1 straps at the ends join the bars. Met2 bars over the diffusion collect in and out. The in bar runs on across all four switches of the quad to the axis, and each out drops on met3 to its bbp or bbs port at the bottom edge.

Each quad sits in one deep n-well with an n-well ring tapped to vdd. Inside the ring the p-well has tap strips above and below the switches, tied to the phase row's vss rail, so the switch body is vss as in the schematic.

## Matching

Each driver's output lane runs straight down onto the top gate bar of its own switch. The four slices of a quad are copies and the other quad is their mirror image, so the eight LO lines are one wire drawn eight times, with the same switch at the end of each.

The divider outputs s, sb, m and mb all run over one span in the global channel, and so do the chain outputs sd, sbd, md and mbd. In the upper row the four divider tracks are widened to one span as well. Within each group the tracks sit two pitches apart, and a vss shield lies above each group, so every track has a neighbour at the same distance on both sides (holdb below s is static). The shields reach the vss straps at the sides of the core.

Wiring capacitance, from `signoff extract signoff/core.toml core` (extracted layout, capacitance only, total to every other net):

| Nets | Wiring |
|---|---|
| lop0 to lop3, los0 to los3 | 32.15, 32.09, 32.09, 32.21 fF, each primary line equal to its secondary line |
| rf, gmo | 115.71 fF each |
| bbp0 to bbp3, bbs0 to bbs3 | 30.33 to 30.37 fF, each primary equal to its secondary |
| s, sb, m, mb | 41.74, 41.31, 42.02, 40.57 fF |
| sd, sbd, md, mbd | 22.25, 22.68, 22.68, 22.61 fF |
| delay stage nodes | 3.32 to 3.35 fF |
| holdb, ck, ckb | 46.30, 17.72, 18.72 fF |

The LO lines differ by 0.12 fF (0.4%), from their neighbours at the ends of the half. The divider outputs spread over 1.45 fF (3.5%), down from 8.7 fF on the first cut. What is left comes from the latch itself, where each output's lane and input columns sit beside those of its complement.

## Checks

| Check | Result | Command |
|---|---|---|
| DRC, Magic full rules and the PDK's KLayout deck | no errors | `signoff run signoff/core.toml --only drc,lvs --out build/layout2/final` |
| LVS against circuit/core.spice | match | the same run |
| lo_offset, extracted layout | 15 to 75 degrees met at every corner and frequency | see the lo_offset attempts on the drawn core |
| lo_timing, extracted core with the other blocks' schematics, 20 mismatch samples at tt | sigma 0.15 to 0.29 degree, against 0.6666 | `signoff sim build/layout2/kemix_core.toml lo_timing --corner tt --samples 20 -j 2 --out build/layout2/timing20` |

The lo_timing run uses a copy of signoff/kemix.toml with a [[cell]] entry that gives the core its layout (build/core/{cell}.gds). Its sigmas, in degrees:

| p0 | p90 | p180 | p270 | s0 | s90 | s180 | s270 |
|---|---|---|---|---|---|---|---|
| 0.146 | 0.244 | 0.213 | 0.279 | 0.219 | 0.226 | 0.258 | 0.288 |

The planted fault tests/faults/layout_missing_via.patch leaves out the via that lands los1 on its switch's gate bar. `make core` and the lvs check fail on a patched copy of the project (the switch gate and the los1 driver become two nets) and pass on the clean one.
