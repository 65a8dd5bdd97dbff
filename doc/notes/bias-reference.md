# Bias: design notes

The reference is an NMOS beta multiplier (K = 4, 5.6 um of res_high_po in the source of the wide side) with a PMOS mirror on top. Five separate PMOS outputs, each a copy of the diode XMP2, source the ibias currents. A weak long-channel PMOS holds the start-up node high until nb rises, and while it is high XMS3 pulls pb down out of the zero-current state. Without XMS3 the block stays off, which the start-up testbench reports as 1000 us.

vcm is a resistive mix of vdd (6%) and an NMOS diode voltage (62%) with the rest of the conductance to ground. The diode voltage rises at ss where vdd falls, so the two cancel over the corners. The source resistance is about 10 kohm, so a 10 pF MIM bypass is placed on vcm.

The table comes from `signoff sim signoff/kemix.toml bias_startup --corner tt|ss|ff` with the bias block and five diode loads alone, before the four TIAs and the Gm cell joined that bench.

| Figure (bias_startup, schematic) | tt | ss | ff |
|---|---|---|---|
| output current (uA) | 20.2 | 13.8 | 28.8 |
| vcm (V) | 0.501 | 0.503 | 0.504 |
| start after a 0.1 us ramp (us) | 0.44 | 0.62 | 0.33 |
| start after a 100 us ramp (us) | 0 | 0 | 0 |

At tt, vcm stays within 0.477 to 0.529 V from 1.62 to 1.98 V and from -40 to 85 C. The block draws about 0.31 mW at tt, output currents included.

## Failures met

**Wide current spread in strong inversion.** With 4/2 um multiplier devices the current went from 13.7 uA at ss to 38 uA at ff, because a constant-gm reference scales as 1/(mobility R^2) and both the mobility and res_high_po fall with temperature. Moving the multiplier into moderate inversion (20/2 um devices) narrowed this to 13.8 to 28.8 uA. The spread that remains is the nature of a constant-gm reference with this resistor, and the receiving blocks see it.

**vdd divider for vcm.** A plain divider set to 0.5 V at 1.8 V lands exactly on 0.45 V and 0.55 V at the supply limits, with no margin. Mixing in the diode voltage flattened vcm to within 3 mV over the three corners.

## Start-up with its real loads

bias_startup now ramps the bias block with the four TIAs and the Gm cell on its outputs.
Every TIA starts, and none latches (schematic, `signoff sim signoff/kemix.toml
bias_startup --corner tt,ss,ff -j 1 --out build/analog/bs1`):

| Figure (bias_startup, schematic) | tt | ss | ff |
|---|---|---|---|
| output current (uA) | 20.3 | 13.9 | 28.8 |
| vcm (V) | 0.503 | 0.506 | 0.501 |
| start after a 0.1 us ramp (us) | 0.45 | 0.67 | 0.32 |
| start after a 100 us ramp (us) | 0 | 0 | 0 |
| TIA output offset from vcm (mV) | 8.7 | 10.1 | 12.8 |

## Why the reference stays a beta multiplier

A weak-inversion delta-Vgs reference was tried in its place, and its current spread no
less (0.65 and 1.46 times tt at ss and ff). The cause is the resistor, which reads 1.17
and 0.84 times tt at ss and ff, so any current that goes as 1/R spreads this much. What
the blocks need is a gm that goes as 1/R, and the TIAs' weak-inversion pairs have that
from their own delta-Vgs mirrors. The note on the TIA over the corners has the figures.
