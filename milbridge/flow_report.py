# ---------------------------------------------------------------------------
# flow_report.py  slack, routing and area of the sequencer's flow
# ---------------------------------------------------------------------------
"""Figures of the sequencer's ORFS run, read from the flow's own reports.

ORFS's metrics give one worst slack over both corners, so the slack at each
corner is read from the corner report of the final stage (flow/final.tcl).
"""

import json
import pathlib
import re
import sys

SUBDIR = pathlib.PurePosixPath("ihp-sg13g2", "sequencer", "base")

CORNER_REPORT = "reports/{}/6_corner_slack.rpt"
ROUTE_METRICS = "logs/{}/5_2_route.json"
ROUTE_DRC = "reports/{}/5_route_drc.rpt"
FINAL_METRICS = "logs/{}/6_report.json"

SLACKS = [
    ("setup_slack_ns",      "slow", "max"),
    ("hold_slack_ns",       "fast", "min"),
    ("setup_slack_fast_ns", "fast", "max"),
    ("hold_slack_slow_ns",  "slow", "min"),
]

AREAS = [
    ("die_area_um2",  "finish__design__die__area"),
    ("core_area_um2", "finish__design__core__area"),
    ("cell_area_um2", "finish__design__instance__area__stdcell"),
]

COUNTS = [
    ("cell_count", "finish__design__instance__count__stdcell"),
    ("fill_count", "finish__design__instance__count__class:fill_cell"),
]

SECTION = re.compile(r"^corner (?P<corner>\S+) path_delay (?P<delay>max|min)$")
ENDPOINT = re.compile(r"^(?P<pin>\S+) \([^()]+\)\s+(?P<required>-?\d+\.\d+)\s+"
                      r"(?P<actual>-?\d+\.\d+)\s+(?P<slack>-?\d+\.\d+) "
                      r"\((?:MET|VIOLATED)\)$")
KNOWN = [
    re.compile(r"^(?:max|min)_delay/(?:setup|hold) group \S+$"),
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
    re.compile(r"^No paths found\.$"),
]


class FlowReportError(Exception):
    """A flow report is missing, garbled or lacks a figure."""


# ---------------------------------------------------------------- slack

def corner_slacks(text):
    """Return {(corner, "max" or "min"): worst slack in ns} from the report."""
    worst = {}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = SECTION.match(line)
        if match:
            section = (match["corner"], match["delay"])
            if section in worst:
                raise FlowReportError(f"line {number}: corner {section[0]} "
                                      f"{section[1]} is given twice")
            worst[section] = None
            continue
        match = ENDPOINT.match(line)
        if match:
            if section is None:
                raise FlowReportError(f"line {number}: endpoint before any corner")
            slack = float(match["slack"])
            if worst[section] is None or slack < worst[section]:
                worst[section] = slack
            continue
        if not any(pattern.match(line) for pattern in KNOWN):
            raise FlowReportError(f"line {number} is not understood: {line!r}")
    return worst


def pick_slack(worst, corner, delay):
    if (corner, delay) not in worst:
        raise FlowReportError(f"no {delay} section for corner {corner}")
    if worst[(corner, delay)] is None:
        raise FlowReportError(f"no timed endpoint at corner {corner} ({delay})")
    return worst[(corner, delay)]


# ---------------------------------------------------------------- metrics and routing

def metric(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"metric {key} is not a number: {value!r}")
    return value


def drc_violations(text):
    """Return the number of violations in the detailed router's DRC report."""
    return sum(1 for line in text.splitlines()
               if line.startswith("violation type:"))


# ---------------------------------------------------------------- flow run

def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics table")
    return metrics


def figures(work):
    """Return the list of (name, value) for the flow run in work."""
    work = pathlib.Path(work)
    result = []

    worst = corner_slacks(read_text(work / CORNER_REPORT.format(SUBDIR)))
    for name, corner, delay in SLACKS:
        result.append((name, pick_slack(worst, corner, delay)))

    counted = metric(read_json(work / ROUTE_METRICS.format(SUBDIR)),
                     "detailedroute__route__drc_errors")
    listed = drc_violations(read_text(work / ROUTE_DRC.format(SUBDIR)))
    if counted != listed:
        raise FlowReportError(f"the router counts {counted} violations and "
                              f"its DRC report lists {listed}")
    result.append(("route_violations", int(counted)))

    final = read_json(work / FINAL_METRICS.format(SUBDIR))
    for name, key in AREAS:
        result.append((name, float(metric(final, key))))
    for name, key in COUNTS:
        result.append((name, int(metric(final, key))))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m milbridge.flow_report WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}" if isinstance(value, float)
              else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
