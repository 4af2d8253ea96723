"""Routing violations and worst slack of the counter from the flow's reports."""

import argparse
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta-log", required=True)
    parser.add_argument("--setup", nargs="+", required=True)
    parser.add_argument("--hold", nargs="+", required=True)
    options = parser.parse_args(arguments)

    try:
        violations = route_violations(options.route_log) + antenna_violations(options.sta_log)
        setup = worst_slack(options.setup)
        hold = worst_slack(options.hold)
    except ReportError as error:
        print(f"counter_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
