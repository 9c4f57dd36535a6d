import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMANDS = [("dc", "dc.txt"), ("loop", "loop.txt"), ("wakeup", "wakeup.txt"), ("psrr", "psrr.txt")]


def run(module, folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VIN_FS="0", SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", f"dsm_measure.{module}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("module, name", COMMANDS)
def test_missing_file_fails(module, name, tmp_path):
    result = run(module, tmp_path)
    assert result.returncode == 1
    assert f"{name}: no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("module, name", COMMANDS)
def test_garbled_file_fails(module, name, tmp_path):
    (tmp_path / name).write_text(" time v(clk)\n 0 0\n 1e-9 0.9\n 2e-9 1.8e\n")
    result = run(module, tmp_path)
    assert result.returncode == 1
    assert "not a row of numbers" in result.stderr


@pytest.mark.parametrize("module, name", COMMANDS)
def test_missing_column_fails(module, name, tmp_path):
    (tmp_path / name).write_text(" time frequency\n 1 1\n 2 2\n")
    result = run(module, tmp_path)
    assert result.returncode == 1
    assert "no column" in result.stderr
