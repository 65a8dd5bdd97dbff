# Top level: test tone coupled into vcm through rbias

The first test-mode run at tt read each forced primary input as about 210 ohm, where the
TIA bench gives 128 ohm (Zbb/2). An AC run of the whole receiver in hold with force0 high
showed the other input of the addressed TIA moving by 30 ohm per ampere, so its common mode
was following something. The 1 MHz tone at the RF node drove the 20 kohm rbias into vcm,
whose output impedance at 1 MHz (a few kohm with its 10 pF bypass) let about a sixth of the
port voltage onto vcm. In hold the TIAs' CMFB holds the input common mode at vcm, so the
forced input's common mode moved with the tone.

Fix: rbias is 200 kohm (res_high_po, 0.35 by 214 um). The same AC run then reads
135 + j24 ohm, against 128 + j26 ohm for the TIA alone. The RF node's DC level is still
set by rbias alone in hold, and its noise current falls tenfold.
