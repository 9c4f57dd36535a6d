#!/usr/bin/env python3
"""Write the model header of one corner for running a deck by hand."""

import os
import re
import sys
from pathlib import Path

CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", "high", 1.62, -40),
    "ff_hot": ("ff", "low", "low", 1.98, 105),
}


def section(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False):
    process, res, cap, vdd, temp = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, process + "_mm" * mismatch))

    # the kit pairs passive corners with typical devices only, so swap them in
    if res != "nom":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return f"* {corner}\n{text}\n.include {cells}\n.temp {temp}\n.param vdd={vdd}\n"


if __name__ == "__main__":
    if sys.argv[1] == "--vdd":
        print(CORNERS[sys.argv[2]][3])
    else:
        sys.stdout.write(header(sys.argv[1], "--mismatch" in sys.argv))
