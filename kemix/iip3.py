"""Out-of-band IIP3 from two blockers whose third-order product falls on the wanted side.

The tones at 490 and 570 MHz give 2 x 490 - 570 = 410 MHz, which a 400 MHz LO puts at
-10 MHz in I+jQ. A -50 dBm reference at 390 MHz lands at +10 MHz, so one run gives both
the product and the in-band gain, told apart by the sign of the frequency.
"""

import math
import os
import sys

import numpy as np

from kemix import receiver, waves
from kemix.report import figure, note

TONE_DBM = -20.0
REFERENCE_DBM = -50.0
# the blockers at 490 and 570 MHz land 90 and 170 MHz from the 400 MHz LO, and the
# measurement window holds a whole number of periods of both
BLOCKER_OFFSETS_HZ = (90e6, 170e6)
# TIA inputs of each pair, the switch quads' baseband nodes
INPUTS = {
    "primary I": ("v(xdut.bbp0)", "v(xdut.bbp2)"),
    "primary Q": ("v(xdut.bbp1)", "v(xdut.bbp3)"),
    "secondary I": ("v(xdut.bbs0)", "v(xdut.bbs2)"),
    "secondary Q": ("v(xdut.bbs1)", "v(xdut.bbs3)"),
}
COLUMNS = (["time", "v(port)"] + [node for pair in receiver.PAIRS.values() for node in pair]
           + [node for pair in INPUTS.values() for node in pair])


def iip3_dbm(product, reference, tone_dbm=TONE_DBM, reference_dbm=REFERENCE_DBM):
    """IIP3 from the output product and reference amplitudes, both at the same IF."""
    if product <= 0 or reference <= 0:
        raise waves.MeasurementError("no product or no reference at the output")
    product_in_dbm = reference_dbm + 20 * math.log10(product / reference)
    return tone_dbm + (tone_dbm - product_in_dbm) / 2


def measure(table, window=receiver.WINDOW):
    time = table["time"]
    start, stop = window
    results = {}
    for path, (i_name, q_name) in receiver.PATHS.items():
        phasors = []
        for name in (i_name, q_name):
            positive, negative = receiver.PAIRS[name]
            phasors.append(waves.phasor(time, table[positive] - table[negative],
                                        receiver.IF_HZ, start, stop))
        product, reference = waves.sidebands(*phasors)
        results[path] = iip3_dbm(product, reference)
    return results


def blocker_swing(time, value, window):
    """Peak to peak of the blocker tones alone, twice the sum of their amplitudes, so
    that the LO ripple and the wanted tone at the same node do not count."""
    return 2 * sum(abs(waves.phasor(time, value, offset, *window)) for offset in BLOCKER_OFFSETS_HZ)


def input_swing(table, window=receiver.WINDOW):
    """Blocker swing at each TIA's inputs in volts: the differential and each input,
    and the raw peak to peak of the differential."""
    time = table["time"]
    swing = {}
    for pair, (positive, negative) in INPUTS.items():
        differential = table[positive] - table[negative]
        swing[pair] = {
            "differential": blocker_swing(time, differential, window),
            "positive": blocker_swing(time, table[positive], window),
            "negative": blocker_swing(time, table[negative], window),
            "raw": float(np.ptp(differential[waves.window(time, *window)])),
        }
    return swing


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = waves.read_wrdata(os.path.join(folder, "iip3.dat"), COLUMNS)
    for path, value in measure(table).items():
        note(f"out-of-band IIP3 of the {path} path: {value:.1f} dBm")
        figure("oob_iip3_dbm", value)
    for pair, swing in input_swing(table).items():
        note(f"{pair} TIA inputs: blockers {swing['differential'] * 1e3:.1f} mV peak to peak "
             f"differential, {swing['positive'] * 1e3:.1f} and {swing['negative'] * 1e3:.1f} mV on each "
             f"input; {swing['raw'] * 1e3:.1f} mV peak to peak differential with the LO ripple")
        figure("tia_input_swing_mv", swing["differential"] * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
