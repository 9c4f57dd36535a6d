"""Bitstream and integrator offset of dc runs at two solver tolerances
(python3 -m dsm_measure.tolerance FOLDER).

FOLDER holds CORNER/VIN/loose/dc.txt and CORNER/VIN/tight/dc.txt for the inputs -0.5 and +0.5 FS.
The offset comes from the x1 increments, dx1[n] = g (u - v[n]) + d, as the offset d/g in FS.
"""

import os
import sys

import numpy as np

from .dc import FIRST_EDGE_AFTER_READY
from .sinc2 import LENGTH, sinc2_mean
from .waves import MeasureError, column, read_wrdata, rising_edges, sample

FULL_SCALE = 0.5
INPUTS = ("-0.5", "0.5")
OFFSET_SHIFT_LIMIT = 1e-3


def bitstream(columns, vdd, path):
    """Bits and x1 at the clocks after READY, over the dc bench's window."""
    t = column(columns, "time", path)
    clk = column(columns, "v(clk)", path)
    ready = rising_edges(t, column(columns, "v(ready)", path), vdd / 2)
    if ready.size == 0:
        raise MeasureError(f"{path}: READY never rises")
    edges = rising_edges(t, clk, vdd / 2)
    edges = edges[edges > ready[0]][FIRST_EDGE_AFTER_READY - 1:]
    if edges.size < LENGTH + 1:
        raise MeasureError(f"{path}: {edges.size} rising CLK edges after READY, {LENGTH + 1} needed")
    edges = edges[:LENGTH + 1]
    bits = (sample(t, column(columns, "v(dout)", path), edges) > vdd / 2).astype(int)
    x1 = sample(t, column(columns, "x1", path), edges) / FULL_SCALE
    return bits, x1


def offset_fit(runs):
    """Gain and offset of integrator 1 from its increments over both inputs: [(vin, bits, x1), ...]."""
    rows, increments = [], []
    for vin, bits, x1 in runs:
        # x1[n+1] - x1[n] follows the decision latched at edge n+1 (DOUT valid at each rising edge)
        v = 2.0 * bits[1:] - 1.0
        rows.append(np.column_stack((vin - v, np.ones(v.size))))
        increments.append(np.diff(x1))
    coefficients, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(increments), rcond=None)
    gain, constant = coefficients
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:.3g} is not positive")
    return gain, constant / gain


def compare(folder, corner, vdd):
    figures = {}
    fits = {}
    streams = {}
    for tolerance in ("loose", "tight"):
        runs = []
        for vin in INPUTS:
            path = os.path.join(folder, corner, vin, tolerance, "dc.txt")
            bits, x1 = bitstream(read_wrdata(path), vdd, path)
            streams[tolerance, vin] = bits
            runs.append((float(vin), bits, x1))
            figures[f"sinc2_mean_{tolerance}_{vin}"] = sinc2_mean(bits[:LENGTH])
        fits[tolerance] = offset_fit(runs)
    for vin in INPUTS:
        differ = np.nonzero(streams["loose", vin] != streams["tight", vin])[0]
        figures[f"bits_differing_{vin}"] = int(differ.size)
        figures[f"first_differing_clock_{vin}"] = int(differ[0]) if differ.size else -1
    for tolerance in ("loose", "tight"):
        figures[f"gain_{tolerance}"], figures[f"offset_{tolerance}_fs"] = fits[tolerance]
    figures["offset_shift_fs"] = abs(fits["tight"][1] - fits["loose"][1])
    figures["gain_shift"] = abs(fits["tight"][0] - fits["loose"][0]) / fits["tight"][0]
    return figures


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m dsm_measure.tolerance FOLDER")
    folder = arguments[0]
    corners = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not corners:
        raise MeasureError(f"{folder}: no corner folders")
    worst = 0.0
    for corner in corners:
        vdd_path = os.path.join(folder, corner, "vdd")
        with open(vdd_path) as handle:
            vdd = float(handle.read())
        for name, value in compare(folder, corner, vdd).items():
            text = str(value) if isinstance(value, int) else f"{value:.6g}"
            print(f"{corner} {name} = {text}")
            if name == "offset_shift_fs":
                worst = max(worst, value)
    verdict = "keep" if worst < OFFSET_SHIFT_LIMIT else "tighten"
    print(f"worst offset shift {worst:.3g} FS against {OFFSET_SHIFT_LIMIT:g}: {verdict} reltol 3e-3")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"dsm_measure.tolerance: error: {error}", file=sys.stderr)
        sys.exit(1)
