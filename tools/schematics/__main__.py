"""Write xschem/CELL.sch for every cell named on the command line."""

import argparse
import importlib
from pathlib import Path

CELLS = ("ota", "cmfb", "bias", "clkgen", "summer", "vcm", "comparator")

parser = argparse.ArgumentParser(prog="python3 -m tools.schematics")
parser.add_argument("cells", nargs="+", choices=CELLS, metavar="CELL")
parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parents[2] / "xschem")
arguments = parser.parse_args()

for cell in arguments.cells:
    sheet = importlib.import_module(f"{__package__}.{cell}").draw()
    (arguments.out / f"{cell}.sch").write_text(sheet.text())
