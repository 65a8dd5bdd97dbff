"""Reach of the Gm cell's servo trim, from the gm_trim deck's operating points."""

import os
import re
import sys

from kemix import waves
from kemix.report import figure

SHIFTS = (-0.024, -0.012, 0.0, 0.012, 0.024)
THREE_SIGMA = 0.012
LINE = re.compile(r"^gm_trim shift (\S+) V: gmo (\S+) mV from vcm, trim (\S+) uA\s*$")


def parse(text):
    """gmo offset (mV) and trim (uA) at each threshold shift the deck printed."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("gm_trim shift"):
            continue
        match = LINE.match(line)
        if not match:
            raise waves.MeasurementError(f"unreadable line: {line!r}")
        try:
            shift, offset, trim = (float(group) for group in match.groups())
        except ValueError as error:
            raise waves.MeasurementError(f"unreadable number in {line!r}") from error
        points[round(shift, 6)] = (offset, trim)
    missing = [shift for shift in SHIFTS if round(shift, 6) not in points]
    if missing:
        raise waves.MeasurementError(f"no operating point at shift {missing}")
    return points


def worst_offset(points, reach):
    """Largest |gmo - vcm| over the shifts within +/-reach."""
    return max(abs(offset) for shift, (offset, _) in points.items() if abs(shift) <= reach + 1e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        points = parse(handle.read())
    figure("trim_offset_mv", worst_offset(points, THREE_SIGMA))
    figure("trim_reach24_offset_mv", worst_offset(points, 2 * THREE_SIGMA))
    figure("trim_nominal_ua", points[0.0][1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
