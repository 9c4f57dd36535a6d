import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_generator(cell, tmp_path):
    subprocess.run([sys.executable, "-m", "tools.schematics", "--out", str(tmp_path), cell], cwd=ROOT, check=True)
    assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text(), \
        f"xschem/{cell}.sch differs from tools/schematics/{cell}.py: edit the generator, then make schematics"
