"""The real-number model in Icarus: build, run, and its bitstream and summary."""

import subprocess
from pathlib import Path

import numpy as np

from .ngspice import ROOT
from .waves import MeasureError

SOURCES = [ROOT / "model" / "dsm_model.sv", ROOT / "model" / "dsm_bench.sv", ROOT / "rtl" / "wake_seq.sv"]
SUMMARY = ("clocks", "ones", "x1_peak", "x2_peak", "x1_clipped", "x2_clipped")


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "dsm_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return target


def simulate(program, parameters, folder, name, clocks, dc=0.0, amplitude=0.0, tone_bin=0, points=1,
             skip=0, trace=False):
    """Run the model; returns the bits (0 and 1) and the summary's figures."""
    folder = Path(folder)
    bits_path, summary_path = folder / f"{name}.bits", folder / f"{name}.summary"
    for path in (bits_path, summary_path):
        path.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(program), f"+params={parameters}", f"+clocks={clocks}", f"+dc={dc!r}",
                 f"+amplitude={amplitude!r}", f"+bin={tone_bin}", f"+points={points}", f"+skip={skip}",
                 f"+bits={bits_path}", f"+summary={summary_path}"]
    if trace:
        arguments.append(f"+trace={folder / (name + '.trace')}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not summary_path.is_file():
        message = (done.stdout + done.stderr).strip().split("\n")
        raise MeasureError(f"model run {name} failed: {message[0][:300] if message else done.returncode}")

    text = bits_path.read_text().split()
    if len(text) != clocks or any(bit not in ("0", "1") for bit in text):
        raise MeasureError(f"{bits_path}: {len(text)} entries, {clocks} bits of 0 and 1 expected")
    summary = {}
    for line in summary_path.read_text().split("\n"):
        if "=" in line:
            key, value = (part.strip() for part in line.split("=", 1))
            summary[key] = float(value)
    missing = [key for key in SUMMARY if key not in summary]
    if missing:
        raise MeasureError(f"{summary_path} has no {', '.join(missing)}")
    return np.array([int(bit) for bit in text]), summary
