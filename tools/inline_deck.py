#!/usr/bin/env python3
"""Write a bench deck with the project's own .include files read in and $ROOT filled in, for running it by hand."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def inline(path, seen=()):
    text = path.read_text().replace("$ROOT", str(ROOT))
    for line in text.split("\n"):
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        target = (path.parent / match[1]).resolve() if match else None
        if target and target.is_relative_to(ROOT) and target not in seen:
            yield f"* {line}"
            yield from inline(target, (*seen, target))
        elif not re.fullmatch(r"\s*\.end\s*", line, re.I):
            yield line


if __name__ == "__main__":
    sys.stdout.write("\n".join(inline(Path(sys.argv[1]).resolve())) + "\n")
