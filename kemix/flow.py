"""Stock OpenROAD flow on the test sequencer: violations and the slack at each corner."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

from kemix.report import figure, note
from kemix.spice import ROOT, run_folder
from kemix.waves import MeasurementError

CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "sky130hd"
DESIGN = "test_sequencer"
CORNERS = ("slow", "fast")
PERIOD_NS = 125.0
CORES = 2
DERATES = {"early": 0.95, "late": 1.05}

# Written into the work folder and run by the flow's final report step, where the
# extracted parasitics and both corners are loaded, because the flow's own metrics give
# only the worst slack over all corners.
CORNER_REPORT_TCL = """\
set report [open $::env(SEQUENCER_CORNER_REPORT) w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup_slack_ns [worst_slack -corner $corner -max]"
  puts $report "$corner hold_slack_ns [worst_slack -corner $corner -min]"
}
close $report
"""

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_KEYS = (
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

CORNER_LINE = re.compile(r"^\s*(\w+)\s+(setup|hold)_slack_ns\s+(\S+)\s*$")


# report parsing

def counts(metrics, keys, source):
    """Each count named in keys, from a flow metrics dictionary."""
    found = {}
    for key in keys:
        if key not in metrics:
            raise MeasurementError(f"{source}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0 or value != int(value):
            raise MeasurementError(f"{source}: {key} is not a count: {value!r}")
        found[key] = int(value)
    return found


def read_metrics(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError as error:
        raise MeasurementError(f"missing flow report {path}") from error
    except json.JSONDecodeError as error:
        raise MeasurementError(f"unreadable flow report {path}: {error}") from error


def corner_slacks(text, corners=CORNERS, period_ns=PERIOD_NS):
    """Setup and hold slack of each corner, from the corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise MeasurementError(f"corner report: unparsed line {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError as error:
            raise MeasurementError(f"corner report: {corner} {check} slack {value!r}") from error
        # OpenSTA gives a huge slack where nothing is timed, which must not pass
        if not math.isfinite(slack) or abs(slack) > period_ns:
            raise MeasurementError(f"corner report: {corner} {check} slack {value} ns, no timed path")
        if (corner, check) in slacks:
            raise MeasurementError(f"corner report: {corner} {check} slack given twice")
        slacks[(corner, check)] = slack

    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise MeasurementError(f"corner report: no {check} slack at {corner}")
    return slacks


def worst_slack(slacks, corner):
    return min(slacks[(corner, "setup")], slacks[(corner, "hold")])


def check_derates(sdc_text, derates=DERATES):
    """The final SDC must still carry the early and late derates."""
    for side, factor in derates.items():
        pattern = rf"^\s*set_timing_derate\b.*-{side}\s+([0-9.]+)"
        values = [float(value) for value in re.findall(pattern, sdc_text, re.MULTILINE)]
        if not values:
            raise MeasurementError(f"final SDC: no {side} derate")
        if any(abs(value - factor) > 1e-6 for value in values):
            raise MeasurementError(f"final SDC: {side} derate {values}, expected {factor}")


# running the flow

def run_flow(folder, cores):
    work = os.path.join(folder, "orfs")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)

    hook = os.path.join(folder, "corner_report.tcl")
    with open(hook, "w") as handle:
        handle.write(CORNER_REPORT_TCL)
    corner_report = os.path.join(folder, "corners.rpt")
    if os.path.exists(corner_report):
        os.remove(corner_report)

    environment = dict(os.environ, SEQUENCER_CORNER_REPORT=corner_report)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"POST_FINAL_REPORT_TCL={hook}", f"NUM_CORES={cores}"]
    log_path = os.path.join(folder, "flow.log")
    started = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise MeasurementError(f"flow failed with exit code {result.returncode}, see {log_path}")
    return work, corner_report, elapsed


def main(argv=None):
    folder = run_folder(sys.argv[1:] if argv is None else argv)
    if folder is None:
        return 2
    if not os.environ.get("FLOW_HOME"):
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 2

    try:
        work, corner_report, elapsed = run_flow(folder, CORES)
        logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
        results = os.path.join(work, "results", PLATFORM, DESIGN, "base")

        route = counts(read_metrics(os.path.join(logs, "5_2_route.json")), ROUTE_KEYS, "route metrics")
        finish = counts(read_metrics(os.path.join(logs, "6_report.json")), FINISH_KEYS, "final metrics")
        try:
            with open(corner_report) as handle:
                slacks = corner_slacks(handle.read())
            with open(os.path.join(results, "6_final.sdc")) as handle:
                check_derates(handle.read())
        except FileNotFoundError as error:
            raise MeasurementError(f"missing flow report {error.filename}") from error
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    note(f"flow took {elapsed:.0f} s")
    for key, value in {**route, **finish}.items():
        note(f"{key} = {value}")
    for corner in CORNERS:
        note(f"{corner}: setup slack {slacks[(corner, 'setup')]:.3f} ns, "
             f"hold slack {slacks[(corner, 'hold')]:.3f} ns")
    figure("violations", sum(route.values()) + sum(finish.values()))
    figure("slack_slow_ns", worst_slack(slacks, "slow"))
    figure("slack_fast_ns", worst_slack(slacks, "fast"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
