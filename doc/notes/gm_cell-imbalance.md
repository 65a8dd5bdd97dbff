# Gm cell imbalance in test mode

The testmode_imbalance bench runs the whole test mode with the Gm cell's NMOS threshold
shifted by +12 or -12 mV, which moves the inverter's DC current by about the 3 sigma
imbalance of 340 uA, and reads gmo against vcm in every dwell and the forced secondary
outputs' room from the rails. Our own rows ask for gmo within 30 mV of vcm and at least
0.2 V of room.

| Corner, shift | gmo from vcm, worst (mV) | room from a rail (V) | Run |
|---|---|---|---|
| ss, +12 mV | 21.2 | 0.470 | clean-clone CI of the commit before this note, build/signoff/kemix |
| ss, -12 mV | 143.8 | 0.540 | the same |
| ff, +12 mV | 122.3 | 0.083 | the same |
| ff, -12 mV | 22.2 | 0.476 | the same |

All four come from the drawn core with the schematic Gm cell, TIAs and bias block. The
servo holds gmo for one sign at each corner and not for the other. With the secondary
switches open (the four primary dwells) gmo sits 140 to 144 mV low at ss and 112 to 122
mV high at ff, and a forced secondary switch pulls it back only to 44 to 51 mV and 32 to
37 mV, because the servo's integrator has already run its trim current to the end of
its range. The trim is an NMOS current of 0 to 15 uA into the PMOS replica against a
fixed 15 uA, so its range is one-sided, and where the corner moves the Gm cell's own
balance to one end of that range a 3 sigma imbalance of the same sign is left
uncorrected. At ff with +12 mV the forced secondary outputs come within 83 mV of a rail,
so such a reading would not be linear.

The fix is a trim range centred on the corner's balance with room for the 3 sigma
imbalance both ways, for example a fixed replica current at half the range with a trim
that can add and take away, and a check of the servo's loop gain at both ends of its
range. It has not been made yet, and both rows stand on the pending list.
