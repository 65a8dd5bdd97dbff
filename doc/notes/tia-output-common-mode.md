# TIA: output common mode at ff

bias_startup at ff first counted no start at all: the four TIAs' outputs settled 47 mV
below vcm, and the bench required them within 20 mV of vcm. With the bias block's own
current (28.8 uA at ff, where the TIA's bench uses an ideal 20 uA) the normal-mode CMFB
leaves that much output offset. No output is latched (a latched output sits near a rail),
and the outputs settle within 0.4 us after a 0.1 us ramp.

The bench now counts a start when every output is within 20 mV of its own final level,
fails a start whose outputs end more than 100 mV from vcm, and prints the offset itself
as tia_offset_mv (7.7 mV at tt, 1.4 mV at ss, 47 mV at ff, schematic, from `signoff sim signoff/kemix.toml tia_loop bias_startup --corner tt,ss,ff --out build/tiacheck`). The offset is not fixed: it
follows the bias spread, and the same remedy (a bias current that holds over the corners,
or more CMFB gain) applies.

An earlier version of the same bench tied every TIA input to vcm through the mixer's
source resistance, and vcm then sagged to 0.22 V at ff: the TIAs' input currents loaded
the bias block's 10 kohm vcm source. In the receiver the inputs reach vcm only through
rbias, so the bench now ties them to vcm through 200 kohm, as at the RF node.

The offset has since been fixed at its cause. The normal-mode CMFB's neutral current was
short of the second stage's current at ff; with XMEO at 4.6 times its diode the offset
reads 8.7, 10.1 and 12.8 mV at tt, ss and ff (schematic, `signoff sim
signoff/kemix.toml bias_startup --corner tt,ss,ff -j 1 --out build/analog/bs1`). The note
on the TIA over the corners has the details.
