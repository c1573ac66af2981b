#!/usr/bin/env python3
"""cortia_trim through the stock OpenROAD flow on sky130hd, and its slack and violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent.parent
CONFIG = FLOW / "config.mk"
SLACK_SCRIPT = FLOW / "slack.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("sky130hd") / "cortia_trim" / "base"
FLOW_SECONDS = 1200
SLACK_LINE = re.compile(r"^worst_slack\b.*$", re.MULTILINE)
DRC_TYPE = re.compile(r"^\s*violation type:\s*\S")
DRC_SOURCES = re.compile(r"^\s*srcs:")
DRC_BOX = re.compile(r"^\s*bbox = \( *\S+, *\S+ *\) - \( *\S+, *\S+ *\) on Layer \S+")
FINAL_VIOLATIONS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                    "finish__timing__drv__max_fanout")
ROUTE_VIOLATIONS = ("detailedroute__antenna__violating__nets",)


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def worst_slacks(text):
    """Worse of setup and hold at each corner, from the lines that slack.tcl prints."""
    slacks = {}
    for line in SLACK_LINE.findall(text):
        fields = line.split()
        if len(fields) != 4 or fields[1] not in CORNERS or fields[2] not in CHECKS:
            raise ReportError(f"unreadable slack line: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise ReportError(f"unreadable slack line: {line!r}")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"no slack in {line!r}, the paths may be unconstrained")
        key = (fields[1], fields[2])
        if key in slacks:
            raise ReportError(f"two slack lines for {' '.join(key)}")
        slacks[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}


def drc_markers(text):
    """Markers in the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("DRC report does not hold whole markers")
    for index in range(0, len(lines), 3):
        marker = lines[index:index + 3]
        if not (DRC_TYPE.match(marker[0]) and DRC_SOURCES.match(marker[1]) and DRC_BOX.match(marker[2])):
            raise ReportError(f"unreadable DRC marker at line {index + 1}: {marker[0]!r}")
    return len(lines) // 3


def metric_counts(text, keys, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{name} holds no metrics")
    total = 0
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
            raise ReportError(f"{name} has no count {key}")
        total += int(value)
    return total


def flow_figures(slack_log, drc_report, final_metrics, route_metrics):
    slacks = worst_slacks(read_report(slack_log))
    violations = (drc_markers(read_report(drc_report))
                  + metric_counts(read_report(final_metrics), FINAL_VIOLATIONS, "6_report.json")
                  + metric_counts(read_report(route_metrics), ROUTE_VIOLATIONS, "5_2_route.json"))
    return {"slack_slow_ns": slacks["slow"], "slack_fast_ns": slacks["fast"], "violations": violations}


def run_flow(work, make, log, *targets):
    with open(log, "w") as output:
        try:
            status = subprocess.run(make + list(targets), cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=FLOW_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise ReportError(f"the flow ran out of time, see {log}")
    if status != 0:
        raise ReportError(f"make {' '.join(targets) or 'finish'} failed with status {status}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the stock flow", file=sys.stderr)
        return 1
    if not os.environ.get("PDK_ROOT"):
        print("flow: PDK_ROOT is not set", file=sys.stderr)
        return 1
    missing = [tool for tool in ("make", "yosys", "openroad") if shutil.which(tool) is None]
    if missing:
        print(f"flow: {' and '.join(missing)} not found", file=sys.stderr)
        return 1

    # the flow does not rebuild when only config.mk changes, so every run starts empty
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    os.environ["TMPDIR"] = "/tmp"
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=2"]

    try:
        run_flow(work, make, work / "flow.log")
        run_flow(work, make, work / "slack.log", "run", f"RUN_SCRIPT={SLACK_SCRIPT}")
        figures = flow_figures(work / "slack.log", work / "reports" / STAGE / "5_route_drc.rpt",
                               work / "logs" / STAGE / "6_report.json", work / "logs" / STAGE / "5_2_route.json")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
