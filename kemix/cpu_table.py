"""CPU seconds of the ngspice runs in a signoff build folder, as a markdown table.

Every ngspice deck ends its control block with `rusage all`, whose last block in a log
holds the process's totals. Reading the circuit is the sum of "Netlist loading time",
"Subckt and Param expansion time" and "Netlist parsing time". We split the rest by what a
small deck showed: "Total analysis time" adds up every analysis of the process including
each operating point (a standalone op, and the one that starts a .tran, .ac or .noise),
while "Transient analysis time" and "AC analysis time" add up the time steps and the
frequency points alone, without their operating points. The analyses column is those two,
and the operating point column is the total less them. rusage itemizes no other analysis,
so a .noise or .dc sweep and the matrix set-up of each analysis fall in the operating
point column.
"""

import os
import re
import sys

from kemix import waves

READING = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time")
TOTAL = "Total analysis time (seconds)"
ANALYSES = ("Transient analysis time", "AC analysis time")
KEYS = READING + (TOTAL,) + ANALYSES
BLOCK_START = "Total elapsed time (seconds)"
CIRCUIT = re.compile(r"^Circuit: ", re.M)


def is_ngspice_log(text):
    return bool(CIRCUIT.search(text))


def rusage(path):
    """(reading, operating points, analyses) in CPU seconds from the last rusage block."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise waves.MeasurementError(f"cannot read {path}: {error}") from error

    starts = [number for number, line in enumerate(lines) if line.startswith(BLOCK_START)]
    if not starts:
        raise waves.MeasurementError(f"{path} holds no rusage all block")
    values = {}
    for line in lines[starts[-1]:]:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in KEYS or name in values:
            continue
        try:
            values[name] = float(value)
        except ValueError as error:
            raise waves.MeasurementError(f"{path}: unreadable {name!r}: {value.strip()!r}") from error
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise waves.MeasurementError(f"{path}: rusage block lacks {', '.join(missing)}")

    reading = sum(values[key] for key in READING)
    analyses = sum(values[key] for key in ANALYSES)
    operating_points = values[TOTAL] - analyses
    if min(reading, analyses) < 0 or operating_points < -0.01:
        raise waves.MeasurementError(f"{path}: rusage times do not add up")
    return reading, max(operating_points, 0.0), analyses


def run_folders(spec):
    """{bench: {run folder: [log, ...]}} under a spec folder, each log with its path."""
    benches = {}
    for bench in sorted(os.listdir(spec)):
        top = os.path.join(spec, bench)
        if not os.path.isdir(top):
            continue
        for run in sorted(os.listdir(top)):
            folder = os.path.join(top, run)
            if not os.path.isdir(folder):
                continue
            logs = sorted(os.path.join(parent, name) for parent, _, files in os.walk(folder)
                          for name in files if name.endswith(".log"))
            if logs:
                benches.setdefault(bench, {})[folder] = logs
    return benches


def spec_folders(build):
    """(fault or None, spec folder) of the main run and of each fault's run."""
    found = []
    if os.path.isdir(os.path.join(build, "spec")):
        found.append((None, os.path.join(build, "spec")))
    faults = os.path.join(build, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            spec = os.path.join(faults, name, "run", "spec")
            if os.path.isdir(spec):
                found.append((name, spec))
    return found


def collect(build):
    """Rows of (bench, fault, runs, processes, reading, operating points, analyses), and
    {log name: count} of the logs passed over."""
    sources = spec_folders(build)
    if not sources:
        raise waves.MeasurementError(f"{build} holds no spec folder")
    rows, passed = [], {}
    for fault, spec in sources:
        for bench, runs in run_folders(spec).items():
            processes, totals = 0, [0.0, 0.0, 0.0]
            for folder, logs in runs.items():
                deck_log = os.path.join(folder, "run.log")
                deck = os.path.exists(os.path.join(folder, "run.sp"))
                for path in logs:
                    with open(path, errors="replace") as handle:
                        ngspice = is_ngspice_log(handle.read())
                    if not ngspice:
                        if deck and path == deck_log:
                            raise waves.MeasurementError(f"{path} is not an ngspice log")
                        name = os.path.basename(path)
                        passed[name] = passed.get(name, 0) + 1
                        continue
                    for index, seconds in enumerate(rusage(path)):
                        totals[index] += seconds
                    processes += 1
            if processes:
                rows.append((bench, fault, len(runs), processes, *totals))
    return rows, passed


def table(rows, passed):
    lines = ["| Bench | Fault | Runs | ngspice processes | Reading the circuit (s) "
             "| Operating points (s) | Analyses (s) | In all (s) |",
             "|---|---|---|---|---|---|---|---|"]
    sums = [0, 0, 0.0, 0.0, 0.0]
    for bench, fault, runs, processes, reading, points, analyses in rows:
        lines.append(f"| {bench} | {fault or ''} | {runs} | {processes} | {reading:.1f} "
                     f"| {points:.1f} | {analyses:.1f} | {reading + points + analyses:.1f} |")
        for index, value in enumerate((runs, processes, reading, points, analyses)):
            sums[index] += value
    runs, processes, reading, points, analyses = sums
    lines.append(f"| all | | {runs} | {processes} | {reading:.1f} | {points:.1f} "
                 f"| {analyses:.1f} | {reading + points + analyses:.1f} |")
    if passed:
        names = ", ".join(f"{name} ({count})" for name, count in sorted(passed.items()))
        lines.append("")
        lines.append(f"Logs of other programs, passed over: {names}.")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m kemix.cpu_table FOLDER", file=sys.stderr)
        return 2
    try:
        rows, passed = collect(arguments[0])
    except waves.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows, passed))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
