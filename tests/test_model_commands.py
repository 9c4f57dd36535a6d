import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(module, folder, **settings):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_VIN_FS="0.5", **settings)
    return subprocess.run([sys.executable, "-m", f"dsm_measure.{module}"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("module", ["model", "agreement"])
def test_without_header_fails(module, tmp_path):
    result = run(module, tmp_path)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "sndr_db" not in result.stdout and "mean_delta" not in result.stdout


@pytest.mark.parametrize("module", ["model", "agreement"])
def test_netlist_without_the_cells_fails(module, tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    result = run(module, tmp_path, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                 SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout and "mean_delta" not in result.stdout
