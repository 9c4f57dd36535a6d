"""Benches assembled with a corner's header and the listed cells, and their ngspice runs."""

import os
import re
import subprocess
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# as the sign-off command starts ngspice, when nothing has set a start-up file
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|undefined parameter|too (few|many) parameters|is not a valid|"
                     r"measure.*failed|no convergence|singular matrix|cannot open", re.I | re.M)
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _lines(path, parents=()):
    """A deck's lines with its .include files read in and $ROOT replaced."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    for line in text.split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            yield line
            continue
        other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
        if not other.is_file():
            raise MeasureError(f"{path}: included file {match[1]} not found")
        if other.resolve() in parents:
            raise MeasureError(f"{path}: {match[1]} includes itself")
        yield from _lines(other, (*parents, other.resolve()))


def _without(lines, cells):
    """The lines less the subcircuits that the cell netlist supplies."""
    kept, depth = [], 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if depth:
            depth += (keyword == ".subckt") - (keyword == ".ends")
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            depth = 1
        else:
            kept.append(line)
    if depth:
        raise MeasureError("a subcircuit has no .ends")
    return kept


def _cosim_links(text, folder):
    """ngspice lowers the case of a path in sim_args, so each co-simulated file is linked here."""

    def link(match):
        place = folder / f"cosim{link.count}.vvp"
        link.count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(Path(match[2]).resolve())
        return f"{match[1]}./{place.name}"

    link.count = 0
    return re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def assemble(deck, header, netlist, folder, parameters=None):
    """The deck with the corner's header and the cell netlist, less its own copies of those cells.

    parameters override the deck's own .param values, as the sign-off command does for a row's
    points.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"no deck {deck}")
    lines = list(_lines(deck))
    title, body = lines[0], lines[1:]
    if not title.startswith("*"):
        raise MeasureError(f"{deck}: the first line must be a title comment")
    body = [line for line in _without(body, subcircuits(Path(netlist).read_text()))
            if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    if overrides:
        # ngspice can lose one of the last parameters defined twice; a line of spares after them avoids it
        overrides.append(".param " + " ".join(f"model_spare{n}=0" for n in range(20)))
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, *overrides, ".end", ""])
    return _cosim_links(text, Path(folder))


def run(text, folder, name):
    """Run a deck in the folder; returns the log. Any error in it, or a non-zero exit, fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=environment)
    output = log.read_text(errors="replace")
    failures = [line.strip() for line in output.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0][:160] if failures else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice run {name} failed: {reason}; see {log}")
    return output


def values(output, names, where):
    """The last printed value of each name."""
    found = dict(VALUE.findall(output))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}
