# ----------------------------------------------------------------------------
# flow.py : route violations and corner slacks of the flow bench
# ----------------------------------------------------------------------------
"""Turns the flow bench's route log and timing reports into its figures.

    python3 -m measure.flow --route ROUTE_LOG --timing SLOW_REPORT FAST_REPORT

The route log is the detailed router's log from the stock flow. Each routing
iteration ends in `[INFO DRT-0199] Number of violations = N.`, and the router
closes with `[INFO DRT-0198] Complete detail routing.`. The figure is the
count of the last iteration before the last close.

Each timing report comes from one openroad session with one corner's Liberty
loaded (flow/timing.tcl). It names its corner, lists OpenSTA's units and
holds `worst slack max X` (setup, recovery and the crossings' bounds) and
`worst slack min X` (hold and removal). The slack figures are the least of
each over the slow and fast corners, in ns.

The script prints route_violations, setup_slack_ns and hold_slack_ns as
`name = value` lines. A missing or garbled report, an error in a report, a
corner missing or named twice, a time unit other than 1 ns, or a slack that
is not finite stops it with status 1 before it prints anything.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.waveform import MeasureError

# ---------------------------------------------------------------- plan
CORNERS         = ("slow", "fast")
TIME_UNIT       = "1ns"
SLACK_LIMIT_NS  = 1000.0        # larger means no constrained path

ITERATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_CLOSE     = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")
CORNER_LINE     = re.compile(r"^corner (\S+)$")
UNIT_LINE       = re.compile(r"^time (\S+)$")
SLACK_LINE      = re.compile(r"^worst slack (max|min) (\S+)$")


# ---------------------------------------------------------------- reports
def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such report")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not any(lines):
        raise MeasureError(f"{path}: empty report")
    return path, lines


def route_violations(path):
    """Violations left after the detailed router's last iteration."""
    path, lines = read_lines(path)

    counts = []
    closes = []
    for number, line in enumerate(lines, start=1):
        if "DRT-0199" in line:
            match = ITERATION_COUNT.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
            counts.append((number, int(match.group(1))))
        elif "DRT-0198" in line:
            if not ROUTE_CLOSE.match(line):
                raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
            closes.append(number)

    if not closes:
        raise MeasureError(f"{path}: the detailed router never completed")
    if not counts:
        raise MeasureError(f"{path}: no iteration reported its violations")
    if counts[-1][0] > closes[-1]:
        raise MeasureError(f"{path}: an iteration after the last completion")
    return counts[-1][1]


def corner_slacks(path):
    """Corner name, worst setup slack and worst hold slack of one report."""
    path, lines = read_lines(path)

    corners = []
    units = []
    slacks = {"max": [], "min": []}
    for number, line in enumerate(lines, start=1):
        if line.startswith("Error"):
            raise MeasureError(f"{path}:{number}: {line}")
        if match := CORNER_LINE.match(line):
            corners.append(match.group(1))
        elif match := UNIT_LINE.match(line):
            units.append(match.group(1))
        elif line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed line {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed slack {match.group(2)!r}") from None
            if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
                raise MeasureError(f"{path}:{number}: slack {match.group(2)} has no constrained path")
            slacks[match.group(1)].append(value)

    if len(corners) != 1:
        raise MeasureError(f"{path}: {len(corners)} corner lines for 1")
    if units != [TIME_UNIT]:
        raise MeasureError(f"{path}: time unit {units} is not [{TIME_UNIT!r}]")
    for side, values in slacks.items():
        if len(values) != 1:
            raise MeasureError(f"{path}: {len(values)} 'worst slack {side}' lines for 1")
    return corners[0], slacks["max"][0], slacks["min"][0]


# ---------------------------------------------------------------- figures
def worst_slacks(reports):
    """Least setup and hold slack over the corners' reports."""
    found = {}
    for path in reports:
        corner, setup, hold = corner_slacks(path)
        if corner in found:
            raise MeasureError(f"{path}: corner {corner} named twice")
        found[corner] = (setup, hold)

    if sorted(found) != sorted(CORNERS):
        raise MeasureError(f"corners {sorted(found)} are not {sorted(CORNERS)}")
    setup = min(values[0] for values in found.values())
    hold = min(values[1] for values in found.values())
    return setup, hold


def figures(route_log, reports):
    violations = route_violations(route_log)
    setup, hold = worst_slacks(reports)
    return [("route_violations", f"{violations:d}"),
            ("setup_slack_ns", f"{setup:.4f}"),
            ("hold_slack_ns", f"{hold:.4f}")]


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.flow", description="Print the flow bench's figures.")
    parser.add_argument("--route", type=Path, required=True, help="detailed router's log")
    parser.add_argument("--timing", type=Path, nargs="+", required=True, help="one timing report a corner")
    arguments = parser.parse_args(argv)

    try:
        found = figures(arguments.route, arguments.timing)
    except MeasureError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        return 1

    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
