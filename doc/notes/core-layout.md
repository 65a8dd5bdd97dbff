# Core layout

The drawn core holds the LO generator and both switch quads in one Magic layout of 160 by 75 um. `make core` runs layout/core.tcl, which takes every transistor from the PDK's device generator (one generator call per device size, then placed copies) and wires them with painted boxes and vias. It writes build/core/core.gds and the .mag files beside it. `make core-png` renders the GDS to doc/core_layout.png.

## Floorplan

| Band (bottom to top) | Contents |
|---|---|
| Switch row | primary quad on the left, secondary quad on the right, each in its own deep n-well |
| Phase row | the eight phase slices (NAND3, NAND2 and the two driver inverters), each right above its switch |
| Global channel | 17 met3 tracks: holdb, s, sb, m, mb, sd, sbd, md, mbd and forceb0 to forceb7 |
| Upper row | force and hold input inverters, clock buffers and gate, ck/ckb split, both latches, then the four delay chains |

The four phase slices and four switches of one quad are the cell core_half. It is placed twice, as drawn on the left for the primary quad (lop0 to lop3, in = rf) and mirrored on the right for the secondary quad (los0 to los3, in = gmo). The mirror axis runs vertically between the quads, where rf and gmo come in on met2.

## Rows and gates

Every row has a vss rail at the bottom, the nfets with their diffusion tops aligned, a routing channel, the pfets with their bottoms aligned and a vdd rail at the top. Both rails sit on continuous taps. Every device is one finger of 0.15 um length with its gate contact facing the channel. A wide device is drawn as parallel fingers, which LVS merges. For example the 15/40 um switch driver is three nfets of 5 um and five pfets of 8 um, and the 12 um pfet of the first driver is two of 6 um.

| Layer | Use |
|---|---|
| li, met1 | generator contacts and strips, rails, jumpers between series devices, gate bars and input columns |
| met2 | output bars and the output lane of each gate, switch in and out bars, LO lines |
| met3 | horizontal tracks, in each row's channel and in the global channel |
| met4 | vertical risers from a channel to the global channel and to the input ports |

A gate's inputs are met1 columns from the nfet gate contact up to the pfet gate contact. Its output rises on met2 in a lane at the right of the gate, from the nfet drain bar to the pfet drain bar. A net reaches its met3 track through via1 and via2 on an input column, or via2 on a lane. Series stacks keep the schematic's order, so the NAND input a sits next to the output and c next to vss. The tracks are given by hand in the script. Chained gates, such as the eight stages of a delay chain, share one track because their connections never overlap. Before it writes anything, the script checks every pair of met4 risers on different nets for spacing and stops on a clash.

## Switches

Each switch is one generated nfet of 24 fingers of 5.2 um, which is 124.8 um against the schematic's 125 um (0.16% apart, inside LVS's 1%). The in node takes the 12 inner strips and the out node the other 13. At this gate length the generator puts the gate contacts alternately above and below the fingers, so a met1 bar runs over each row of contacts and two met1 straps at the ends join the bars. Met2 bars over the diffusion collect in and out. The in bar runs on across all four switches of the quad to the axis, and each out drops on met3 to its bbp or bbs port at the bottom edge.

Each quad sits in one deep n-well with an n-well ring tapped to vdd. Inside the ring the p-well has tap strips above and below the switches, tied to the phase row's vss rail, so the switch body is vss as in the schematic.

## Matching

Each driver's output lane runs straight down onto the top gate bar of its own switch. The four slices of a quad are copies and the other quad is their mirror image, so the eight LO lines are one wire drawn eight times, with the same switch at the end of each. The four delay chains sit side by side in the upper row, all running left to right, with a dummy column at each end (a 2 um nfet and a 4 um pfet, every terminal on its own rail). The dummies are XDUN1 to XDUN8 and XDUP1 to XDUP8 in lo_gen.spice.

Wiring capacitance, from `signoff extract signoff/core.toml core` (extracted layout, capacitance only):

| Nets | Wiring |
|---|---|
| lop0 to lop3, los0 to los3 | 32.09 to 32.21 fF, each primary line equal to its secondary line |
| rf, gmo | 115.7 fF each |
| bbp0, bbs0 | 30.3 fF each |
| s, sb, m, mb | 34.98, 30.94, 39.64, 38.27 fF |
| sd, md | 20.4, 19.4 fF |

The LO lines differ by 0.12 fF (0.4%), from their neighbours at the ends of the half. The divider outputs are less even. Their tracks in the upper row and the global channel have different lengths, so s to mb spread over 8.7 fF, which skews the primary phases at the latch outputs. Equal track lengths would remove this.

## Checks

| Check | Result | Command |
|---|---|---|
| DRC, Magic full rules and the PDK's KLayout deck | no errors | `signoff run signoff/core.toml --only drc` |
| LVS against circuit/core.spice | fails on the schematic's ideal wire-estimate capacitors | `signoff run signoff/core.toml --only lvs` |
| LVS against a copy of the schematic without those capacitors | match | the same check on that copy |
| lo_offset, extracted layout | see the lo_offset attempts on the drawn core | |

The planted fault tests/faults/layout_missing_via.patch leaves out the via that lands los1 on its switch's gate bar. With the wire-estimate capacitors taken out of copies of the schematic, `make core` and the lvs check pass on a clean copy of the project and fail on a patched one (the switch gate and the los1 driver become two nets).
