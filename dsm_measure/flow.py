"""Violations and worst slack of the sequencer's routed layout, from the stock flow's reports
(python3 -m dsm_measure.flow [REPORTS])."""

import math
import os
import re
import sys

from . import cli
from .waves import MeasureError

REPORTS = "build/flow/reports/sky130hd/wake_seq/base"
CORNERS = ("slow", "fast")

# A slack of the timer's infinity, or beyond any period of this clock, means no path was timed
MAX_SLACK_NS = 1000.0


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None


def drc_violations(text, path):
    """Violations that the detailed router left, from its DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise MeasureError(f"{path}: no violation entries in a report that is not empty")
    return count


def corner_timing(text, path):
    """Setup and hold slack at each corner (ns), and the antenna violations on the final layout."""
    slack = {}
    antennas = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 3 and fields[0] in ("setup", "hold"):
            key = (fields[0], fields[1])
            if key in slack:
                raise MeasureError(f"{path}:{number}: {fields[0]} slack at {fields[1]} given twice")
            try:
                value = float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value) or abs(value) >= MAX_SLACK_NS:
                raise MeasureError(f"{path}:{number}: {fields[0]} slack {fields[2]} at {fields[1]}, no path was timed")
            slack[key] = value
        elif len(fields) == 2 and fields[0] == "antenna_nets":
            if antennas is not None or not fields[1].isdigit():
                raise MeasureError(f"{path}:{number}: bad antenna line {line!r}")
            antennas = int(fields[1])
        else:
            raise MeasureError(f"{path}:{number}: unknown line {line!r}")
    missing = [f"{kind} at {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in slack]
    if missing:
        raise MeasureError(f"{path}: no slack for {', '.join(missing)}")
    if antennas is None:
        raise MeasureError(f"{path}: no antenna line")
    return slack, antennas


def measure(reports):
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    timing_path = os.path.join(reports, "corner_timing.txt")
    drc = drc_violations(read_text(drc_path), drc_path)
    slack, antennas = corner_timing(read_text(timing_path), timing_path)
    figures = {"violations": drc + antennas, "route_drc": drc, "antenna_nets": antennas}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{kind}_slack_{corner}_ns"] = slack[(kind, corner)]
        figures[f"{kind}_slack_ns"] = min(slack[(kind, corner)] for corner in CORNERS)
    return figures


def main():
    reports = sys.argv[1] if len(sys.argv) > 1 else REPORTS
    for name, value in measure(reports).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "flow"))
