"""Test sequencer: the self-checking bench in Verilator and the reset test in Icarus."""

import os
import re
import subprocess
import sys

from kemix.report import figure, note
from kemix.spice import ROOT, run_folder
from kemix.waves import MeasurementError

RTL = "rtl/test_sequencer.sv"
MODEL = "model/kemix_model.sv"
BENCH = "bench/sequencer_tb.sv"
RESET_BENCH = "bench/sequencer_reset.sv"
MODEL_PARAMS = "tests/cases/model_tt_test.params"
NOTED_FAILURES = 20


def printed_count(text, name):
    """The count that a simulation printed once as 'name = N'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not values:
        raise MeasurementError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise MeasurementError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise MeasurementError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def failed_checks(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL")]


def run(command, folder, log_name):
    """Run one tool in folder, its output kept in log_name. A failed run is an error."""
    log_path = os.path.join(folder, log_name)
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise MeasurementError(f"{command[0]} is not installed") from error
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def source(path):
    return os.path.join(ROOT, path)


def bench_failures(folder):
    build = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "--timing", "-j", "2", "--top-module", "sequencer_tb",
         "-Mdir", build, source(BENCH), source(RTL), source(MODEL)], folder, "verilator_build.log")
    text = run([os.path.join(build, "Vsequencer_tb"), f"+model_params={source(MODEL_PARAMS)}"],
               folder, "sequencer_tb.log")
    return printed_count(text, "failures"), failed_checks(text)


def reset_unknowns(folder):
    image = os.path.join(folder, "sequencer_reset.vvp")
    run(["iverilog", "-g2012", "-o", image, source(RESET_BENCH), source(RTL)], folder,
        "iverilog_build.log")
    text = run(["vvp", "-n", image], folder, "sequencer_reset.log")
    return printed_count(text, "reset_unknowns")


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        return 2

    # both benches run, so that one broken bench still leaves the other's figure
    status = 0
    try:
        failures, lines = bench_failures(folder)
        for line in lines[:NOTED_FAILURES]:
            note(line)
        if len(lines) > NOTED_FAILURES:
            note(f"{len(lines) - NOTED_FAILURES} more failed checks in sequencer_tb.log")
        figure("failures", failures)
    except MeasurementError as error:
        print(f"error: sequencer bench: {error}", file=sys.stderr)
        status = 1
    try:
        figure("reset_unknowns", reset_unknowns(folder))
    except MeasurementError as error:
        print(f"error: reset test: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
