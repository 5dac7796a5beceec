"""Timing and routing figures of the wake-up timer's OpenROAD run."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# OpenSTA reports an unconstrained design as a slack of about 1e30 ns.
SLACK_LIMIT_NS = 1e3

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
VIOLATION_LINE = re.compile(r"^\s*violation type:")
ANNOTATION_LINE = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
# The clock-tree builder's dummy loads drive nothing, so the extraction has no net for them.
DUMMY_LOAD = re.compile(r"^\s*clkload\d+/\S+\s*$")
ROUTE_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")


class FlowReportError(Exception):
    """A report that is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowReportError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise FlowReportError(f"{path}: cannot read: {err}") from None


def parse_slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowReportError(f"{where}: slack {text} ns means no constrained path")
    return value


def check_annotation(lines, path):
    """Fail unless every driver but the tree's dummy loads has its parasitics from the SPEF."""
    counts = {}
    for index, line in enumerate(lines):
        match = ANNOTATION_LINE.match(line)
        if not match:
            continue
        kind = "partial" if match.group(2) else "whole"
        if kind in counts:
            raise FlowReportError(f"{path}:{index + 1}: a second count of {kind}ly unannotated drivers")
        counts[kind] = int(match.group(1))
        named = lines[index + 1:index + 1 + counts[kind]]
        if kind == "partial" and counts[kind]:
            raise FlowReportError(f"{path}:{index + 1}: {counts[kind]} drivers partly without parasitics")
        stray = [name.strip() for name in named if not DUMMY_LOAD.match(name)]
        if stray or len(named) != counts[kind]:
            raise FlowReportError(f"{path}:{index + 1}: drivers without parasitics: {stray or named}")
    if set(counts) != {"whole", "partial"}:
        raise FlowReportError(f"{path}: no parasitic annotation report")


def read_timing(path, corner):
    """Return (setup, hold) worst slack in ns from one corner's timing report."""
    text = read_text(path)
    check_annotation(text.splitlines(), path)
    corners = []
    slacks = {"max": [], "min": []}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if line.lstrip().startswith("Warning"):
            raise FlowReportError(f"{where}: {line.strip()}")
        match = CORNER_LINE.match(line)
        if match:
            corners.append(match.group(1))
            continue
        if line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowReportError(f"{where}: unreadable slack line {line!r}")
            slacks[match.group(1)].append(parse_slack(match.group(2), where))

    if corners != [corner]:
        raise FlowReportError(f"{path}: expected one 'corner {corner}' line, found {corners}")
    for kind, check in (("max", "setup"), ("min", "hold")):
        if len(slacks[kind]) != 1:
            raise FlowReportError(f"{path}: expected one {check} slack "
                                  f"('worst slack {kind}'), found {len(slacks[kind])}")
    return slacks["max"][0], slacks["min"][0]


def count_route_violations(drc_report, route_log):
    """Violations in the detailed router's final report, checked against its log.

    The router leaves an empty report when it ends clean, so the count in the
    last DRT-0199 line of its log must agree with the report.
    """
    listed = sum(1 for line in read_text(drc_report).splitlines() if VIOLATION_LINE.match(line))

    counts = []
    for number, line in enumerate(read_text(route_log).splitlines(), 1):
        if "DRT-0199" not in line:
            continue
        match = ROUTE_COUNT_LINE.search(line)
        if not match or not match.group(1).isdigit():
            raise FlowReportError(f"{route_log}:{number}: unreadable violation count {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError(f"{route_log}: no violation count (DRT-0199) from the detailed router")

    if counts[-1] != listed:
        raise FlowReportError(f"{drc_report} lists {listed} violations, "
                              f"but {route_log} ends with {counts[-1]}")
    return listed


def figures(slow_report, fast_report, drc_report, route_log):
    """The run's figures in print order, as (name, value)."""
    rows = []
    for corner, report in zip(CORNERS, (slow_report, fast_report)):
        setup, hold = read_timing(report, corner)
        rows.append((f"setup_slack_{corner}_ns", setup))
        rows.append((f"hold_slack_{corner}_ns", hold))
    rows.append(("route_violations", count_route_violations(drc_report, route_log)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args(argv)

    try:
        rows = figures(args.slow, args.fast, args.drc, args.route_log)
    except FlowReportError as err:
        print(f"flow_report: {err}", file=sys.stderr)
        return 1

    for name, value in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
