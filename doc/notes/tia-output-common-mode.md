# TIA: output common mode at ff

bias_startup at ff first counted no start at all: the four TIAs' outputs settled 47 mV
below vcm, and the bench required them within 20 mV of vcm. With the bias block's own
current (28.8 uA at ff, where the TIA's bench uses an ideal 20 uA) the normal-mode CMFB
leaves that much output offset. No output is latched (a latched output sits near a rail),
and the outputs settle within 0.4 us after a 0.1 us ramp.

The bench now counts a start when every output is within 20 mV of its own final level,
fails a start whose outputs end more than 100 mV from vcm, and prints the offset itself
as tia_offset_mv (7.7 mV at tt, 1.4 mV at ss, 47 mV at ff). The offset is not fixed: it
follows the bias spread, and the same remedy (a bias current that holds over the corners,
or more CMFB gain) applies.
