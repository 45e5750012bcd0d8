#!/usr/bin/env python3
"""Sequencer place and route."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
STAGE_PATH = pathlib.Path("sky130hd") / "sequencer" / "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# read these counts from the final metrics
VIOLATIONS = [
    ("5_2_route.json", "detailedroute__route__drc_errors", "routing DRC"),
    ("5_2_route.json", "detailedroute__antenna__violating__pins", "antenna"),
    ("6_report.json", "finish__timing__drv__max_slew", "max slew"),
    ("6_report.json", "finish__timing__drv__max_cap", "max capacitance"),
    ("6_report.json", "finish__timing__drv__max_fanout", "max fanout"),
    ("6_report.json", "finish__timing__drv__setup_violation_count", "setup endpoints"),
    ("6_report.json", "finish__timing__drv__hold_violation_count", "hold endpoints"),
]

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")

# OpenSTA prints 1e30 where no path is timed.
NO_PATH_NS = 1e29


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_corner_slacks(path):
    """Return {(corner, check): slack in ns} from the flow's corner report."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read the corner report {path}: {error}") from error

    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError as error:
            raise FlowError(f"{path}:{number}: slack is not a number: {line!r}") from error
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"{path}:{number}: no path was timed for {check} at {corner}")
        if (corner, check) in slacks:
            raise FlowError(f"{path}:{number}: {check} at {corner} is given twice")
        slacks[corner, check] = slack

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    unknown = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if unknown:
        raise FlowError(f"{path}: unexpected corners {', '.join(unknown)}")
    return slacks


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read the metrics {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} does not hold a table of metrics")
    return metrics


def read_violations(logs):
    """Return [(label, count)] from the flow's metrics files in the folder logs."""
    files = {}
    counts = []
    for name, key, label in VIOLATIONS:
        if name not in files:
            files[name] = read_metrics(logs / name)
        if key not in files[name]:
            raise FlowError(f"{logs / name} has no {key}")
        value = files[name][key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{logs / name}: {key} is not a count: {value!r}")
        counts.append((label, value))
    return counts


def read_figures(work):
    """Return (setup slack, hold slack, violations) of a finished flow in the folder work."""
    slacks = read_corner_slacks(work / "reports" / STAGE_PATH / "6_corners.rpt")
    for corner in CORNERS:
        progress(f"{corner} corner: setup slack {slacks[corner, 'setup']:.4f} ns, "
                 f"hold slack {slacks[corner, 'hold']:.4f} ns")

    counts = read_violations(work / "logs" / STAGE_PATH)
    progress("violations: " + ", ".join(f"{label} {count}" for label, count in counts))

    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)
    return setup, hold, sum(count for _, count in counts)


def run_flow(work, minutes):
    """Run the stock flow from synthesis to the final report in the folder work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    # start from an empty flow tree
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        if (work / folder).exists():
            shutil.rmtree(work / folder)

    # Yosys's abc hangs in a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    log = work / "flow.log"
    progress(f"running {' '.join(command)}, log in {log}")

    start = time.monotonic()
    before = os.times()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment, timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow took longer than {minutes} minutes; see {log}") from error
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    progress(f"flow took {time.monotonic() - start:.0f} s of wall time and {cpu:.0f} s of CPU time")

    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit code {result.returncode}; "
                        f"end of {log}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow",
                        help="folder for the flow's logs, objects, reports and results")
    parser.add_argument("--read-only", action="store_true",
                        help="read the reports of a finished flow without running it")
    parser.add_argument("--minutes", type=float, default=20, help="time limit of the flow")
    args = parser.parse_args(argv)
    work = args.work.resolve()

    try:
        if not args.read_only:
            run_flow(work, args.minutes)
        setup, hold, violations = read_figures(work)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
