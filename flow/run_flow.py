#!/usr/bin/env python3
"""Run s2i_cal (rtl/s2i_cal.sv) through the stock ORFS flow on sky130hd and print its sign-off
figures, read from the flow's own reports:

    setup_slack_ns    worst over the slow and fast corners, reports/.../6_corner_slack.rpt
    hold_slack_ns     (written by flow/final_slack.tcl in the final report's session), each
                      checked against the final report's metrics (logs/.../6_report.json)
    route_violations  the detailed router's DRC report (reports/.../5_route_drc.rpt), checked
                      against its metrics (logs/.../5_2_route.json)

The flow runs up to and including `make finish` (synthesis to the final report and the merged
GDS) under build/flow. `make lvs` fails as the flow is installed and is not run; no step here
needs it. A failed step, a missing report or a line that does not parse exits non-zero, and no
figure is printed that was not read.

Usage: python3 flow/run_flow.py   (from anywhere; the design configuration is flow/config.mk)
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM, DESIGN, VARIANT = "sky130hd", "s2i_cal", "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 2            # NUM_CORES: OpenROAD's threads; Yosys and KLayout run on one
TIMEOUT_S = 30 * 60    # the whole flow takes under two minutes here
TOLERANCE_NS = 0.0015  # the corner report is printed to 0.1 ps, the metrics to 4 digits


class FlowError(Exception):
    """The flow did not run, or a report is missing or does not parse."""


# REPORT PARSING

_CORNER_LINE = re.compile(r"corner (\S+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")


def parse_corner_slack(text):
    """{(corner, check): slack in ns} from 6_corner_slack.rpt; every corner and check once."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"corner slack report, line {number} does not parse: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"corner slack report names an unknown corner {corner!r}")
        if (corner, check) in slacks:
            raise FlowError(f"corner slack report gives {corner} {check} twice")
        slacks[(corner, check)] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise FlowError("corner slack report lacks " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    """The worst (least) slack of one check over the corners, in ns."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def parse_metrics(text, name):
    """The flow's metrics JSON of one step as a dict."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics object")
    return metrics


def metric(metrics, key, name):
    """One finite number from a metrics dict."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{name} has no number under {key} (found {value!r})")
    return value


def parse_drc_report(text):
    """Violations in the detailed router's DRC report: one 'violation type:' line each; an empty
    report is a clean route, any other text without such lines does not parse."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError("route DRC report has text but no 'violation type:' line")
    return count


def figures(reports, logs):
    """The three figures from the flow's report and log folders, each cross-checked."""
    slack_text = read(reports / "6_corner_slack.rpt")
    slacks = parse_corner_slack(slack_text)
    final = parse_metrics(read(logs / "6_report.json"), "6_report.json")
    result = {}
    for check in CHECKS:
        worst = worst_slack(slacks, check)
        flow_worst = metric(final, f"finish__timing__{check}__ws", "6_report.json")
        if abs(worst - flow_worst) > TOLERANCE_NS:
            raise FlowError(f"worst {check} slack {worst} ns over the corners differs from the "
                            f"final report's {flow_worst} ns")
        result[f"{check}_slack_ns"] = worst
    route = parse_metrics(read(logs / "5_2_route.json"), "5_2_route.json")
    route_json = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    route_rpt = parse_drc_report(read(reports / "5_route_drc.rpt"))
    if route_json != route_rpt:
        raise FlowError(f"route DRC report counts {route_rpt} violations, its metrics {route_json}")
    result["route_violations"] = route_rpt
    return result


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# THE FLOW

def run_flow():
    """Runs the stock flow from a clean folder; returns the wall time in seconds."""
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var):
            raise FlowError(f"{var} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    # a fresh run: no report of an earlier run can be read
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    env = dict(os.environ, S2I_ROOT=str(ROOT))
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                    stdin=subprocess.DEVNULL, timeout=TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow timed out after {TIMEOUT_S} s (log {log})") from None
    wall = time.monotonic() - start
    if status != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"make finish exited with {status} (log {log}):\n{tail}")
    return wall


def threads_used(logs):
    """The thread counts OpenROAD reported in its step logs."""
    counts = set()
    for step in logs.glob("*.log"):
        counts.update(int(n) for n in re.findall(r"ORD-0030\] Using (\d+) thread", step.read_text()))
    if not counts:
        raise FlowError(f"no OpenROAD step log reports its threads under {logs}")
    return counts


def main():
    try:
        wall = run_flow()
        reports = WORK / "reports" / PLATFORM / DESIGN / VARIANT
        logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT
        result = figures(reports, logs)
        threads = threads_used(logs)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    # figures on stdout as name = number; the notes carry no '=' so that they are not figures
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"run_flow: corners {' and '.join(CORNERS)}; wall time {wall:.0f} s; "
          f"OpenROAD threads {', '.join(map(str, sorted(threads)))}; reports in {reports}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
