"""The baseband outputs of the typical whole-receiver run, as CSV and a plot."""

import csv
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kemix import receiver, waves  # noqa: E402

OUTPUTS = [node for pair in receiver.PAIRS.values() for node in pair]
DIFFERENTIAL = {name.replace(" ", "_"): pair for name, pair in receiver.PAIRS.items()}
STEP = 10e-12
NOMINAL_VDD = 1.8


def node(name):
    return name[2:-1] if name.startswith("v(") else name


def uniform(table, step=STEP):
    """The outputs and their differences on a uniform time grid, linearly interpolated."""
    time = table["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise waves.MeasurementError("the record's time is not increasing")
    count = int(np.floor((time[-1] - time[0]) / step + 1e-9)) + 1
    grid = time[0] + step * np.arange(count)
    columns = {"time_s": grid}
    for name in OUTPUTS:
        columns[node(name)] = np.interp(grid, time, table[name])
    for name, (positive, negative) in DIFFERENTIAL.items():
        columns[name] = columns[node(positive)] - columns[node(negative)]
    return columns


def summary(table):
    """One line of gain and image rejection for each path, measured as kemix.receiver does."""
    results = receiver.measure(table, NOMINAL_VDD)
    lines = {}
    for path, (i_name, q_name) in receiver.PATHS.items():
        lines[path] = (f"{path}: gain I {results['gain_db'][i_name]:.2f} dB, "
                       f"Q {results['gain_db'][q_name]:.2f} dB, "
                       f"image rejection {results['irr_db'][path]:.1f} dB")
    return lines


def write(table, folder, step=STEP):
    os.makedirs(folder, exist_ok=True)
    columns = uniform(table, step)
    with open(os.path.join(folder, "outputs.csv"), "w", newline="") as handle:
        handle.write(f"# uniform time step {step * 1e12:g} ps, linearly interpolated from "
                     "the simulator's time points; differential columns are p - n\n")
        writer = csv.writer(handle)
        writer.writerow(list(columns))
        for row in zip(*columns.values()):
            writer.writerow([f"{value:.6g}" for value in row])

    lines = summary(table)
    start, stop = receiver.WINDOW
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    time_ns = table["time"] * 1e9
    for axis, path in zip(axes, receiver.PATHS):
        for pair in receiver.PATHS[path]:
            positive, negative = receiver.PAIRS[pair]
            axis.plot(time_ns, 1e3 * (table[positive] - table[negative]), label=pair)
        axis.axvspan(start * 1e9, stop * 1e9, color="0.85", zorder=0, label="measured")
        axis.set_title(lines[path], fontsize=8)
        axis.set_ylabel("differential (mV)")
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Baseband outputs, -50 dBm at 410 MHz, 400 MHz LO, tt, core extracted, "
                    "other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "outputs.png"), dpi=80)
    plt.close(figure)
    return lines


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m kemix.typical RECEIVER_DAT FOLDER", file=sys.stderr)
        return 2
    table = waves.read_wrdata(arguments[0], receiver.COLUMNS)
    for line in write(table, arguments[1]).values():
        print(line)
    print(f"wrote {arguments[1]}/outputs.csv and outputs.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
