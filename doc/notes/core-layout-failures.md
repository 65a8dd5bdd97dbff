# Core layout: what failed and how it was fixed

## Devices missing after a cell was reloaded

The script measures each generated device by loading its cell, then loads the cell being drawn again. Magic keeps the box tied to the cell that was loaded last, so the next `getcell` printed "The box is in cell ..., not in the edit cell" and placed nothing. The first copy of every new device size was lost, and both quad halves were missing from the top cell. After every `load` the script now selects the top cell once, which moves the box back to it. The half holds 88 devices and the top cell 143, as the schematic needs.

## Stale cells from an earlier run

`load core` reads build/core/core.mag when it exists, so a second run drew on top of the first and Magic refused the half instances ("Can't place a cell on an exact copy of itself"). The script now empties its output folder before it draws.

## Switch gate strap too close to the end strips

The met1 straps that join the switch's top and bottom gate bars were 0.145 um from the outer source/drain strips, but those strips are widened to 0.26 um where the via1 column sits. Magic reported 672 met1.2 errors and KLayout 16. The straps moved out by 0.03 um (now 6.05 to 6.28 um from the switch centre).

## Small met3 pads at via stacks

Where a pin rises to met4 without a track (the phase inputs, the force and delay outputs, the input ports), the via2 and via3 pads left only 0.13 um2 of met3 against 0.24 um2 (met3.6, 194 errors in Magic, 86 in KLayout). Each such stack now has a 0.6 by 0.42 um met3 pad.

## Risers with a via at one end only

The first riser procedure put its via3 at the start of the riser only. The upper-row risers landed on the global tracks without a via, and the continued phase risers started with a via3 that had no met3 under it. The procedure now takes the ends that need a via, and DRC and LVS were rerun on the result.

## Substrate not tied to vss

LVS found every nfet body and the row rails on an unnamed substrate net: the vss label sat 2 um above the top of the vss strap, on its own small met2 pad. The label now sits on the strap.

## Crossing risers

The met4 risers from the phase inputs (going up) and from the upper row (going down) met at the same x in a few places. The script checks every pair of risers of different nets and stops with their coordinates. Moving the divider outputs' risers to the last output lane of each net (XSK2 for s, for example) cleared the last clash.

## Ideal capacitors in the schematic

The core's schematic carries the wire estimates as ideal capacitors, which LVS refuses ("the schematic holds ideal elements"). LVS therefore fails on circuit/core.spice as it stands. With those capacitor lines taken out of a copy of the schematic, LVS matches. The capacitors go when the extracted core replaces the schematic in the whole-receiver configuration.

## Divider stopped at ss

Once the four delay chains moved to a row of their own, their inputs came from the global channel, and the divider outputs s, sb, m and mb were given one shared span there (119 um) so that their wiring would match. At one track pitch each carried 50.6 to 52.7 fF, mostly coupling to its neighbours, and at ss with a 1 GHz clock the divider stopped after three LO periods (run build/layout2/v2_ss500, no phase found). Those tracks now sit two pitches apart in the global channel and in the upper row, and the chains start further left so the span is 107 um. The wiring is 40.6 to 42.0 fF and the divider runs at ss and 500 MHz.

## Tall pfets too far from their tap

With the 120 um last driver drawn as six 20 um pfets, the lower ends of the phase row's pfets were more than 15 um from the tap under the vdd rail. Magic reported 192 LU.3 errors. A second n-tap now runs under the pfets, in an n-well extended down into the channel, and is strapped to vdd outside the first slice.

## Divider riser over a phase riser

The start devices pushed the slave latch's keepers 3.9 um to the right, so the last lane of s, where its riser went down to the global channel, came within 0.11 um of the phase riser of m in the fourth primary slice. The riser check stopped the script. s now goes down from XST's lane and sb from XSTD's.

## Shortened chain moved its neighbours

A first version of the delay-chain fault drew the short chain with its stages packed, which moved the m and mb chains 7.8 um to the left. Their output risers then met the force risers of the secondary slices, and the riser check stopped `make core` before any timing could be checked. The fault now leaves the missing stages' place empty.
