"""Test mode with a Gm cell imbalance: gmo held by the servo, secondary readings clear of
the rails."""

import os
import sys

import numpy as np

from kemix import spice, testmode, waves
from kemix.report import figure, note

# The Gm cell's NMOS stands for the whole imbalance: a threshold shift on it moves the
# inverter's DC current the way a mismatch draw between its two devices does.
GM_NMOS = "@m.xdut.xgm.xmn.msky130_fd_pr__nfet_01v8[delvto]"
GMO_COLUMNS = ["time", "v(xdut.gmo)", "v(xdut.vcm)"]


def imbalance_line(shift):
    return f"alter {GM_NMOS} = {shift:.6g}"


def measure(table, gmo_table, vdd, length=1e-6):
    """gmo against vcm over the last `length` of every dwell (the secondary switches are
    open in the four primary ones), and the least room from either rail of the addressed
    pair's outputs over the last `length` of each secondary dwell.

    The offset is a time average, because ngspice crowds its points near the test clock's
    edges and a plain mean of the points would weight the tone's ripple on gmo by them."""
    time = table["time"]
    if len(gmo_table["time"]) != len(time) or not np.allclose(gmo_table["time"], time):
        raise waves.MeasurementError("the gmo record is not on the test record's time points")
    offset = gmo_table["v(xdut.gmo)"] - gmo_table["v(xdut.vcm)"]

    offsets = {}
    headroom = {}
    for index, phase in enumerate(testmode.PHASES):
        rise, fall = testmode.dwell(time, table[f"v(force{index})"], vdd)
        if fall - rise < length:
            raise waves.MeasurementError(f"{phase} dwell is shorter than the reading window")
        inside = waves.window(time, fall - length, fall)
        offsets[phase] = waves.mean(time, offset, fall - length, fall)
        if phase.startswith("s"):
            outputs = [table[node][inside] for node in testmode.receiver.PAIRS[testmode.PAIR_OF_PHASE[phase]]]
            lowest = min(float(np.min(values)) for values in outputs)
            highest = max(float(np.max(values)) for values in outputs)
            headroom[phase] = min(lowest, vdd - highest)
    return offsets, headroom


def main():
    env = spice.environment()
    try:
        shift = float(os.environ["SIGNOFF_IMBALANCE"])
    except KeyError as error:
        raise waves.MeasurementError("no imbalance given (SIGNOFF_IMBALANCE)") from error
    table = testmode.run_test_mode(env, imbalance_line(shift))
    gmo_table = waves.read_wrdata(os.path.join(env["folder"], "gmo.dat"), GMO_COLUMNS)
    offsets, headroom = measure(table, gmo_table, env["vdd"])
    for phase in testmode.PHASES:
        text = f"{phase}: gmo {offsets[phase] * 1e3:+.2f} mV from vcm"
        if phase in headroom:
            text += f", outputs {headroom[phase] * 1e3:.0f} mV from the nearer rail"
        note(text)
    figure("gmo_offset_mv", max(abs(value) for value in offsets.values()) * 1e3)
    figure("secondary_headroom_v", min(headroom.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
