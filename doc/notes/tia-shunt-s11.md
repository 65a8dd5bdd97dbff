# TIA: input shunt capacitance and S11 at ss

With the low-noise TIA and 7.8 pF of shunt MIM at each primary input, the receiver read
S11 = -8.91 dB at ss (input impedance 71 - j41 ohm), against -9 dB, while tt and ff read
-10.7 and -9.4 dB. At ss the bias block gives 13.8 uA, so the TIAs' loop gain is lower
and Zbb higher in the receiver than in the TIA's own bench at 20 uA, and the baseband
nodes hold less well at the LO harmonics.

Fix: 10.4 pF of shunt MIM (cin_side 72). The receiver then reads -9.08 dB at ss,
-11.2 dB at tt and -9.9 dB at ff (`signoff sim signoff/kemix.toml receiver --corner
ss,tt,ff --out build/cin72`). The margin at ss is under 0.1 dB. A bias current that
holds over the corners would widen it, because the spread of the TIAs' loop gain is
what moves Zbb.
