import os
import subprocess
import sys

import pytest

from dsm_measure import flow
from dsm_measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def test_clean_layout():
    figures = flow.measure(os.path.join(CASES, "clean"))
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(3.3685)
    assert figures["hold_slack_ns"] == pytest.approx(0.1085)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7899)


def test_worst_of_both_corners_and_every_violation():
    # setup is worst at fast and hold at slow, the other way round from the clean case
    figures = flow.measure(os.path.join(CASES, "violations"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.31)
    assert figures["hold_slack_ns"] == pytest.approx(-0.042)
    assert figures["route_drc"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["violations"] == 5


@pytest.mark.parametrize("case, message", [
    ("garbled_drc", "no violation entries"),
    ("untimed", "no path was timed"),
    ("no_fast", "no slack for setup at fast, hold at fast"),
    ("missing", "no such file"),
])
def test_bad_reports_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        flow.measure(os.path.join(CASES, case))


def test_unknown_line_fails(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    (tmp_path / "corner_timing.txt").write_text(
        "setup slow 1.0\nhold slow 0.1\nsetup fast 1.0\nhold fast 0.1\nantenna_nets 0\nworst slack max 1.0\n")
    with pytest.raises(MeasureError, match="unknown line"):
        flow.measure(str(tmp_path))


def test_command_prints_figures_or_fails():
    command = [sys.executable, "-m", "dsm_measure.flow"]
    good = subprocess.run(command + [os.path.join(CASES, "clean")], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert "violations = 0\n" in good.stdout
    assert "hold_slack_ns = 0.1085\n" in good.stdout
    bad = subprocess.run(command + [os.path.join(CASES, "untimed")], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
