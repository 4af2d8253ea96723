"""Routing violations, worst slack and optionally area of a design from the flow's reports."""

import argparse
import json
import math
import re
import sys

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
SLACK_WORD = re.compile(r"\bslack\b")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def route_violations(route_log):
    """Violations left after the last pass of the detailed router."""
    counts = [int(match) for match in ROUTE_LINE.findall(read(route_log))]
    if not counts:
        raise ReportError(f"{route_log}: no violation count of the detailed router")
    return counts[-1]


def antenna_violations(sta_log):
    counts = [int(match) for match in ANTENNA_LINE.findall(read(sta_log))]
    if len(counts) != 1:
        raise ReportError(f"{sta_log}: expected one antenna net count, found {len(counts)}")
    return counts[0]


def worst_slack(reports):
    """Least slack in any path of the given timing reports, in ns."""
    slacks = []
    for path in reports:
        found = []
        for line in read(path).splitlines():
            if not SLACK_WORD.search(line):
                continue
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{path}: unread slack line {line.strip()!r}")
            value = float(match.group(1))
            if value < 0 and match.group(2) == "MET" or value > 0 and match.group(2) == "VIOLATED":
                raise ReportError(f"{path}: slack {value} marked {match.group(2)}")
            found.append(value)
        if not found:
            raise ReportError(f"{path}: no path")
        slacks.extend(found)
    return min(slacks)


def area_figures(metrics_path):
    """Core area, standard-cell area and cell count from the flow's final metrics."""
    try:
        metrics = json.loads(read(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{metrics_path}: not a table of metrics")

    def positive(key):
        value = metrics.get(key)
        if value is None:
            raise ReportError(f"{metrics_path}: no {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ReportError(f"{metrics_path}: {key} is {value!r}")
        return value

    cells = positive("finish__design__instance__count__stdcell")
    if cells != int(cells):
        raise ReportError(f"{metrics_path}: cell count {cells!r}")
    return {
        "core_area_um2": positive("finish__design__core__area"),
        "cell_area_um2": positive("finish__design__instance__area__stdcell"),
        "cell_count": int(cells),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta-log", required=True)
    parser.add_argument("--setup", nargs="+", required=True)
    parser.add_argument("--hold", nargs="+", required=True)
    parser.add_argument("--metrics", help="the finish stage's metrics (6_report.json)")
    options = parser.parse_args(arguments)

    try:
        violations = route_violations(options.route_log) + antenna_violations(options.sta_log)
        setup = worst_slack(options.setup)
        hold = worst_slack(options.hold)
        area = area_figures(options.metrics) if options.metrics else {}
    except ReportError as error:
        print(f"{options.name} figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    if area:
        print(f"core_area_um2 = {area['core_area_um2']:.1f}")
        print(f"cell_area_um2 = {area['cell_area_um2']:.1f}")
        print(f"cell_count = {area['cell_count']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
