"""Out-of-band IIP3 from two blockers whose third-order product falls on the wanted side.

The tones at 490 and 570 MHz give 2 x 490 - 570 = 410 MHz, which a 400 MHz LO puts at
-10 MHz in I+jQ. A -50 dBm reference at 390 MHz lands at +10 MHz, so one run gives both
the product and the in-band gain, told apart by the sign of the frequency.
"""

import math
import os
import sys

from kemix import receiver, waves
from kemix.report import figure, note

TONE_DBM = -20.0
REFERENCE_DBM = -50.0
COLUMNS = ["time", "v(port)"] + [node for pair in receiver.PAIRS.values() for node in pair]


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = waves.read_wrdata(os.path.join(folder, "iip3.dat"), COLUMNS)
    for path, value in measure(table).items():
        note(f"out-of-band IIP3 of the {path} path: {value:.1f} dBm")
        figure("oob_iip3_dbm", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
