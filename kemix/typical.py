"""The eight baseband outputs of the typical whole-receiver run, as CSV and a plot."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kemix import receiver, waves  # noqa: E402

OUTPUTS = [node for pair in receiver.PAIRS.values() for node in pair]


def write(table, folder):
    os.makedirs(folder, exist_ok=True)
    names = ["time"] + OUTPUTS
    with open(os.path.join(folder, "outputs.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([name.replace("v(", "").replace(")", "") if name != "time" else "time_s"
                         for name in names])
        for row in zip(*(table[name] for name in names)):
            writer.writerow([f"{value:.6g}" for value in row])

    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    time_ns = table["time"] * 1e9
    for axis, path in zip(axes, ("primary", "secondary")):
        for branch in ("I", "Q"):
            positive, negative = receiver.PAIRS[f"{path} {branch}"]
            axis.plot(time_ns, 1e3 * (table[positive] - table[negative]), label=f"{path} {branch}")
        axis.set_ylabel("differential (mV)")
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Baseband outputs, -50 dBm at 410 MHz, 400 MHz LO, tt, core extracted, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "outputs.png"), dpi=80)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m kemix.typical RECEIVER_DAT FOLDER", file=sys.stderr)
        return 2
    table = waves.read_wrdata(arguments[0], receiver.COLUMNS)
    write(table, arguments[1])
    print(f"wrote {arguments[1]}/outputs.csv and outputs.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
