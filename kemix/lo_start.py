"""LO start after each release of hold, read from the lo_start bench's waveforms."""

import os
import sys

from kemix import waves
from kemix.report import figure, note

PRIMARY = [f"v(xdut.lop{index})" for index in range(4)]
SECONDARY = [f"v(xdut.los{index})" for index in range(4)]
COLUMNS = ["time", "v(hold)", *PRIMARY, *SECONDARY]

# Hold leaves the divider with m and sb high, so phase 3 of each set is enabled the
# moment hold falls and pulses until the first clock edge. A good start is at most that
# one pulse of phase 3, then phase 0 and the phases after it in order.
PRIMARY_START = (0, 1, 2)
SECONDARY_START = (0, 1)


def releases(time, hold, level):
    """Each fall of hold, with the next rise or the end of the record."""
    rises, falls = waves.crossings(time, hold, level)
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        windows.append((float(fall), float(later[0]) if len(later) else float(time[-1])))
    return windows


def rise_order(time, outputs, level, start, stop):
    """The phases of a set in the order of their rising crossings from start to stop,
    with the crossing times."""
    events = []
    for phase, value in enumerate(outputs):
        events += [(float(t), phase) for t in waves.crossings(time, value, level)[0] if start < t <= stop]
    events.sort()
    return [phase for _, phase in events], [t for t, _ in events]


def good_start(order, wanted, last=3):
    """True when the order opens with wanted, after at most one pulse of the last phase."""
    if order[:1] == [last]:
        order = order[1:]
    return order[:len(wanted)] == list(wanted)


def measure(table, level):
    """Per release: whether both sets started, and the time from hold's fall to the
    first rise of primary phase 0."""
    time = table["time"]
    windows = releases(time, table["v(hold)"], level)
    if not windows:
        raise waves.MeasurementError("hold never falls in the record")
    results = []
    for start, stop in windows:
        primary, primary_times = rise_order(time, [table[name] for name in PRIMARY], level, start, stop)
        secondary, _ = rise_order(time, [table[name] for name in SECONDARY], level, start, stop)
        started = good_start(primary, PRIMARY_START) and good_start(secondary, SECONDARY_START)
        delay = None
        if started:
            delay = primary_times[primary.index(0)] - start
        results.append({"release": start, "started": started, "delay": delay,
                        "primary": primary, "secondary": secondary})
    return results


def report(results):
    starts = [result for result in results if result["started"]]
    for result in results:
        if not result["started"]:
            note(f"no start after hold fell at {result['release'] * 1e9:.3f} ns: primary phases "
                 f"rose in the order {result['primary'][:6]}, secondary {result['secondary'][:6]}")
    figure("releases", len(results))
    figure("starts", len(starts))
    if starts:
        figure("start_delay_ns", max(result["delay"] for result in starts) * 1e9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    table = waves.read_wrdata(os.path.join(folder, "lo_start.dat"), COLUMNS)
    report(measure(table, supply / 2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
