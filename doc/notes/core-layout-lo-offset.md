# lo_offset on the drawn core

The specification's limit is 15 to 75 degrees at every corner from 300 to 500 MHz, which is a delay of 139 to 417 ps. The chain's delay at ss is about 1.85 times its delay at ff, so we aim for the geometric centre of the window, where ss at 500 MHz and ff at 300 MHz sit equally far inside their limits (about 325 ps at ss and 175 ps at ff). Each end should stay more than 10% inside its limit, which means at most 67.5 degrees at ss and 500 MHz and at least 16.5 degrees at ff and 300 MHz.

## Result

The drawn core uses six inverters of 2.5/5 um in each chain, in a row of its own. With the resized phase slice (NAND3 5/5, first driver 4/14, last driver 18/120 um) and the divider start devices, the extracted layout gives these offsets in degrees:

| Corner | 300 MHz | 400 MHz | 500 MHz | Run |
|---|---|---|---|---|
| tt | 24.47 to 24.55 | 32.64 to 32.77 | 40.80 to 41.01 | build/layout3/off_tt |
| ss | 35.12 to 35.33 | 46.92 to 47.23 | 58.48 to 59.51 | build/layout3/off_ss |
| ff | 19.32 to 19.35 | 25.75 to 25.81 | 32.19 to 32.28 | build/layout3/off_ff |

Each range covers the four phases. The two ends sit 21% and 29% inside their limits (59.51 against 75 at ss and 500 MHz, 19.32 against 15 at ff and 300 MHz), so the chain was not retuned. Every figure comes from `signoff sim signoff/core.toml lo_offset --corner C -j 2 --out RUN` on the extracted layout of the final layout/core.tcl. The same runs print the narrowest pulse and the least gap of each quad, taken at vdd/2:

| Corner and LO | Width, primary (deg) | Width, secondary (deg) | Gap, primary (ps) | Gap, secondary (ps) |
|---|---|---|---|---|
| tt, 300 MHz | 88.45 | 85.50 | 9.07 | 35.46 |
| tt, 400 MHz | 87.70 | 83.78 | 6.24 | 32.30 |
| tt, 500 MHz | 86.79 | 81.97 | 3.89 | 29.20 |
| ss, 300 MHz | 79.86 | 74.47 | 80.36 | 128.37 |
| ss, 400 MHz | 75.63 | 68.59 | 72.93 | 119.06 |
| ss, 500 MHz | 69.27 | 60.26 | 32.92 | 72.39 |
| ff, 300 MHz | 89.33 | 87.53 | -0.48 | 15.79 |
| ff, 400 MHz | 88.94 | 86.56 | -2.57 | 13.42 |
| ff, 500 MHz | 88.50 | 85.54 | -4.41 | 11.24 |

A negative gap is an overlap at vdd/2, which the phase slice allows because a switch conducts only well above vdd/2. The secondary pulses are 2 to 9 degrees narrower than the primary ones and leave wider gaps, most at ss. We have not looked into why.

The offsets of the old phase slice were 1 to 3 degrees lower (build/layout2/v4_tt, v4_ss, v4_ff, 18.63 to 56.93 degrees). The extracted core behind these runs is the same netlist as the final layout's (`signoff extract signoff/core.toml core`). The schematic alone, which now carries no wiring, reads 13.50 to 13.52 degrees at ff and 300 MHz (`signoff sim signoff/core.toml lo_offset --corner ff --at flo=3e8 --schematic --out build/layout2/sch_ff300`), below the limit, because the chain is sized for the drawn wiring. The row is therefore met only where the core's layout is simulated. At the crossed corner ff_hv_cold (ff, 1.98 V, -40 C) the extracted core reads 17.30 degrees at 300 MHz, and at ss_lv_hot (ss, 1.62 V, 85 C) 55.40 degrees at 500 MHz (a copy of the crossed-corner configuration with the core's layout, runs build/layout2/crossed_ffhc300 and crossed_sslh500).

## With the body at vcm

The switches' body moved to vcm (the note on the switch body); the phase slices and
chains are untouched. `signoff run -j 3 signoff/core.toml` on that layout
(build/signoff/core, extracted layout) reads:

| Corner | 300 MHz | 400 MHz | 500 MHz |
|---|---|---|---|
| tt | 24.47 to 24.55 | 32.64 to 32.77 | 40.80 to 41.01 |
| ss | 35.12 to 35.32 | 46.92 to 47.23 | 58.46 to 59.50 |
| ff | 19.32 to 19.35 | 25.75 to 25.81 | 32.19 to 32.28 |

The offsets moved by less than 0.1 degrees at 300 MHz. The least, 19.32 degrees at ff
and 300 MHz, sits 4.3 degrees above the 15 degree limit, and the largest, 59.50 degrees
at ss and 500 MHz, 15.5 degrees below 75. The pulses at vdd/2 are unchanged, but the switches now
turn on at a lower gate voltage, so at ff adjacent primary switches conduct together for
14 to 16 ps; the note on the switch body gives the gaps at the turn-on level.

## Attempts

| Attempt | tt | ss | ff | Source and run |
|---|---|---|---|---|
| Schematic with wire estimates, eight stages of 2/4 um | 23.1 to 38.6 | | | schematic, build/layout/off_tt_sch |
| First cut of the layout, eight stages in the upper row | 33.9 to 58.1 | 49.1 to 83.9 | 26.8 to 45.9 | extracted layout, build/layout/off_tt, off_ss, off_ff |
| Delay row of its own with a one-track channel, eight stages of 2/4 um | | 77.12 at 500 MHz | 25.20 at 300 MHz | extracted layout, build/layout2/v1_ss500, v1_ff300 |
| Six stages of 2.5/5 um, divider outputs on one shared span with vss shields | | no value at 500 MHz (the divider stopped) | 18.97 at 300 MHz | extracted layout, build/layout2/v2_ss500, v2_ff300 |
| As above, with the divider and chain outputs two pitches apart and the chains moved left | | 56.90 at 500 MHz | | extracted layout, build/layout2/v3_ss500 |
| As above, with the divider outputs also two pitches apart in the upper row | 23.52 to 39.46 | 33.63 to 56.93 | 18.63 to 31.16 | extracted layout, build/layout2/v4_tt, v4_ss, v4_ff |
| As above, with the resized phase slice and the divider start devices (final) | see the result | | | extracted layout, build/layout3/off_tt, off_ss, off_ff |

## Why the layout alone was not enough

The first cut placed every delay stage in the upper row, whose channel holds eleven tracks, so each stage drove an 8 um output lane and the next stage's 8 um input column, 4.2 to 4.5 fF in all. A row of its own with a one-track channel brings this down to 2.9 fF, and the miss at ss and 500 MHz shrank from 83.9 to 77.1 degrees only.

We then simulated one chain alone, with the kit's devices and the extracted loads as lumped capacitors (2.9 fF on each stage node, 19.4 fF of wiring and two NAND3 inputs on the output). This chain-only deck (build/layout2/chain, not part of the project) tracked the bench to within 6 ps at ss. With those loads, eight stages of 2/4 um give 298 ps at tt, and even with no wiring on the stage nodes they give 256 ps, against the 225 ps or so that centres the window. Wider stages help slowly, because the wiring is only part of each stage's load. Eight stages of 4/8 um gave 366 ps at ss and 196 ps at ff (65.9 and 21.2 degrees at the two ends), just inside the 10% margin at ss, for twice the chain's gate area and power. Six stages of 2.5/5 um, with the 22 fF output wiring of the final floorplan, gave 330 ps at ss and 175 ps at ff, which is the centre.

## Change of architecture

Each delay chain then had six inverters instead of the plan's eight. This was a change to the design's architecture, made because on the drawn core the wiring of each stage node and of each chain output added about half of the schematic's delay, and eight stages of the sizes tried then missed the centre of the window. The chain is built from three two-stage sections (lo_delay), so a section can still be taken out as a whole and the output keeps its polarity. The chains have since gone back to eight stages, of 5/10 um, whose wider devices carry the wiring with little extra delay (the note on LO timing at 500 MHz).

## Divider at ss

With the divider outputs s, sb, m and mb on one shared 119 um span at one track pitch, each carried 50.6 to 52.7 fF of wiring, and at ss with a 1 GHz clock the divider stopped toggling after three periods, so the bench found no phase to measure. Spacing those tracks two pitches apart, and moving the chains left so that the span is 107 um, brought the wiring to 40.6 to 42.0 fF, and the divider runs at ss and 500 MHz.
