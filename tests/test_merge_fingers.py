import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line[:1] in "xX"]


def test_fingers_become_one_device_with_summed_sizes():
    lines, dropped = merge_fingers.merge(CASE.read_text())
    merged = [tokens for tokens in devices(lines) if tokens[0] == "X0"]
    assert len(merged) == 1
    tokens = merged[0]
    assert tokens[1:5] == ["A", "G", "B", "VSS"]
    values = dict(token.split("=") for token in tokens[6:])
    assert float(values["w"]) == 15
    assert int(values["nf"]) == 3
    # the swapped finger's drain area lands on net A, as the others'
    assert float(values["ad"]) == pytest.approx(1 + 1 + 1)
    assert float(values["as"]) == pytest.approx(2 + 2 + 2)
    assert float(values["pd"]) == pytest.approx(12)
    assert float(values["ps"]) == pytest.approx(24)
    assert float(values["l"]) == 0.5


def test_other_lengths_stay_apart_and_dummies_go():
    lines, dropped = merge_fingers.merge(CASE.read_text())
    names = [tokens[0] for tokens in devices(lines)]
    assert names == ["X0", "X4", "X5"]
    assert dropped == 2
    assert any(line.startswith("Cw0 A B") for line in lines)
    assert lines[-1] == ".ends cell"


def test_unparsed_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5\n")
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(bad), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no l" in result.stderr
    assert not out.exists()
