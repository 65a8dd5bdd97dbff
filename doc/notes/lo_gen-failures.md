# LO generator: what failed and how it was fixed

## Ratioed divider latch

The first divider used latches with clocked nfet stacks pulling one side of a cross-coupled inverter pair low. The falling output was fast, but the rising one had to wait for the weak keeper pfet and lagged by 150 ps at tt. The 25% pulses then lost 87 ps to a gap, and clock to p0 took 500 ps. Each latch became a pair of clocked inverters with a weak keeper, so both outputs are driven and the lag fell under 20 ps at tt (about 45 ps at ss).

## Keepers and phase spread at ss and 500 MHz

The weak cross-coupled keepers fought every latch edge, and with the 3/8 um latch the phase positions spread by up to 1.22 degrees (sigma) at ss with a 500 MHz LO. The keepers are now clocked off while their latch is transparent, and the latch and clock split are larger (the note on LO timing at 500 MHz).

## Overlap after the AND gates

With the driven latch, adjacent pulses overlapped by about 60 ps. The falling edge of each phase went through the NAND3's narrow pfets and was slower than the rising edge through the nfet stack. We widened the NAND3 pfets and skewed the first driver so that it rises faster than it falls. The gap is now 33 ps at tt, 72 ps at ss and 20 ps at ff, and it never closes.

## Quadrature of the odd phases

A pass gate first made ckb from the gated clock, to match the inverter that makes ck. It did not track, and p90 came 5 degrees late at tt and 10 degrees late at ss, enough to cost the image rejection. ckb now takes an extra inverter, a cross-coupled pair pulls the ck and ckb crossings together, and the stage sizes were set for equal skew. With the divider of the LO timing change, p90 sits 90.73, 90.83 and 90.51 degrees after p0 at tt, ss and ff with a 400 MHz LO, and up to 91.29 degrees at ss and 500 MHz (pulse centres from the lo_offset runs of the README's run D).

## Phase crossings measured in the wrong period

At 400 and 500 MHz the bench at first took the first crossing of every phase after the reference clock edge. The late phases of the previous LO period (p270 and the secondary phases) cross just after that edge, so one offset read -329 degrees. Each primary phase is now taken after p0, and each secondary phase after its own primary.

## Delay target

The delay chain was aimed at 210 ps from chained inverter ratios of 1.9 at ss and 0.70 at ff. This chain measures 1.43 and 0.80 instead, so any delay between about 175 and 290 ps at tt meets 15 to 75 degrees. We kept 220 ps, which lands near the middle (19.1 degrees at ff and 300 MHz, 56.8 degrees at ss and 500 MHz), and no resistor-capacitor section is needed.

## Slow switch gate edges

The first switch driver (12/28 um last stage) gave an 84 ps rising edge at the switch gate at tt and 105 ps at ss. We enlarged the last stage to 15/40 um and the stages before it in proportion. The rise is now 66 ps at tt and 81 ps at ss, for 0.4 mW more.

## Bench vcm pulled down by the TIA loads

When the LO benches first took vcm from the bias cell, each baseband node went to vcm through 120 ohm. vcm then sat at 0.32 V at tt instead of 0.50 V (`signoff sim signoff/kemix.toml lo_offset --corner tt --out build/lo/o1`, schematic). The Gm servo holds gmo a couple of millivolts below vcm, and through a closed switch and 120 ohm that offset draws about 16 uA, which the bias cell's 10 kohm vcm source cannot supply. The servo then follows vcm down. In the receiver the TIAs set their own input level and draw nothing from vcm, so the bench now ties each TIA's two inputs to a midpoint through 120 ohm each and the midpoint to vcm through 200 kohm. vcm reads 0.501 V at tt, 0.503 V at ss and 0.504 V at ff (build/lo/offset3).

## Noise bench LO run without a defined start

The noise bench reads the secondary delay from a short LO transient of the core alone.
That deck tied hold low and set no initial state, and on the drawn core at ss the divider
gave no third LO edge within 20 ns, so the measures failed and nf_dsb had no value at ss
(clean-clone CI of the drawn core). The deck now holds hold high for the first 3 ns,
which clears the divider, and measures after it: nf_dsb reads 3.73 dB at ss on the drawn
core (`signoff sim signoff/kemix.toml noise --corner ss --out build/lead/noise_ss`).
