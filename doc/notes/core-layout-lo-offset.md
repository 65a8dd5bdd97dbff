# lo_offset on the drawn core

The specification's limit is 15 to 75 degrees at every corner from 300 to 500 MHz. On the extracted layout the first cut misses it at ss and 500 MHz.

| Attempt | tt | ss | ff | Source |
|---|---|---|---|---|
| Schematic with wire estimates | 23.1 to 38.6 | | | schematic (`--schematic`) |
| First cut of the layout | 33.9 to 58.1 | 49.1 to 83.9, above 75 at 500 MHz | 26.8 to 45.9 | extracted layout |

Each figure comes from `signoff sim CONFIG lo_offset --corner C` at one corner, where CONFIG is signoff/core.toml with its schematic pointed at a copy of circuit/core.spice without the wire-estimate capacitors (the LVS match needs that). The runs are build/layout/off_tt, off_ss, off_ff and off_tt_sch. The missed point also reads 83.9 degrees with the committed configuration, from `signoff sim signoff/core.toml lo_offset --corner ss --at flo=5e8` (run build/layout/off_ss500).

The offset grows by about half from schematic to layout, and the delay chains explain most of it: the primary and secondary phase gates carry the same wiring (for example 7.64 fF on x of both p1 and q1). Every delay stage sits in the upper row, whose channel holds eleven tracks, so each stage drives an 8 um met2 output lane and the next stage's 8 um met1 input column besides its short track. The extraction gives 4.2 to 4.5 fF of wiring on every stage node of the four chains, where the schematic has none.

The fix planned next is a row of its own for the four delay chains, with a channel of two tracks (the chain track and the riser stacks). The chains then take their inputs from the s, sb, m and mb tracks of the global channel through met4 risers, as the phase slices do, and each stage's lane and input column shrink to about 2 um.
