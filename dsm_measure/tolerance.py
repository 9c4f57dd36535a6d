"""Figures of whole-modulator runs made two ways, one solver setting apart
(python3 -m dsm_measure.tolerance [--bench dc|psrr|wakeup] [--variants WRITTEN CHANGED] [--timed] FOLDER).

FOLDER holds CORNER/vdd, and CORNER/VIN/VARIANT/dc.txt at -0.5 and +0.5 FS for dc or
CORNER/VARIANT/BENCH.txt for psrr and wakeup; --timed reads each run's time.txt as well.
"""

import argparse
import os
import sys

import numpy as np

from . import psrr, wakeup
from .dc import edges_after_ready
from .sinc2 import LENGTH, sinc2_mean
from .waves import MeasureError, column, falling_edges, read_wrdata, rising_edges, sample

FULL_SCALE = 0.5
INPUTS = ("-0.5", "0.5")
OFFSET_SHIFT_LIMIT = 1e-3
LATER_WINDOWS = 5
MEASURES = {"psrr": psrr.measure, "wakeup": wakeup.measure}


def bitstream(columns, vdd, path):
    """Bits and x1 at the clocks after READY, over the dc bench's window."""
    edges = edges_after_ready(columns, vdd, LENGTH + 1, path)
    t = column(columns, "time", path)
    bits = (sample(t, column(columns, "v(dout)", path), edges) > vdd / 2).astype(int)
    x1 = sample(t, column(columns, "x1", path), edges) / FULL_SCALE
    return bits, x1


def window_spread(columns, vdd, path):
    """Spread of the sinc2 mean over the bench's window and the windows up to LATER_WINDOWS clocks later."""
    edges = edges_after_ready(columns, vdd, LENGTH + LATER_WINDOWS, path, " for the later windows")
    t = column(columns, "time", path)
    bits = (sample(t, column(columns, "v(dout)", path), edges) > vdd / 2).astype(int)
    means = [sinc2_mean(bits[start:start + LENGTH]) for start in range(LATER_WINDOWS + 1)]
    return max(means) - min(means)


def dout_delays(columns, vdd, path):
    """Earliest and latest DOUT transition after READY, in ns from the rising CLK edge before it.

    A latch that the solver flips shows as an early transition, where the latch must hold.
    """
    t = column(columns, "time", path)
    ready = rising_edges(t, column(columns, "v(ready)", path), vdd / 2)
    if ready.size == 0:
        raise MeasureError(f"{path}: READY never rises")
    dout = column(columns, "v(dout)", path)
    changes = np.sort(np.concatenate((rising_edges(t, dout, vdd / 2), falling_edges(t, dout, vdd / 2))))
    edges = rising_edges(t, column(columns, "v(clk)", path), vdd / 2)
    changes = changes[changes > max(ready[0], edges[0])]
    if changes.size == 0:
        raise MeasureError(f"{path}: DOUT never changes after READY")
    delays = changes - edges[np.searchsorted(edges, changes) - 1]
    return delays.min() * 1e9, delays.max() * 1e9


def offset_fit(runs):
    """Gain and offset (FS) of integrator 1, dx1[n] = g (u - v[n]) + d, over both inputs: [(vin, bits, x1), ...]."""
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


def cpu_seconds(folder):
    """User seconds from the time.txt that /usr/bin/time -f 'user %U system %S elapsed %e' wrote."""
    path = os.path.join(folder, "time.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        fields = handle.read().split()
    # /usr/bin/time puts a line of its own ahead when the command fails
    if len(fields) != 6 or fields[0::2] != ["user", "system", "elapsed"]:
        raise MeasureError(f"{path}: not a line of user, system and elapsed seconds")
    try:
        return float(fields[1])
    except ValueError:
        raise MeasureError(f"{path}: user seconds {fields[1]!r} is not a number") from None


def compare_dc(folder, corner, vdd, variants, timed=False):
    figures = {}
    fits = {}
    streams = {}
    for variant in variants:
        runs = []
        for vin in INPUTS:
            run = os.path.join(folder, corner, vin, variant)
            path = os.path.join(run, "dc.txt")
            columns = read_wrdata(path)
            bits, x1 = bitstream(columns, vdd, path)
            streams[variant, vin] = bits
            runs.append((float(vin), bits, x1))
            figures[f"sinc2_mean_{variant}_{vin}"] = sinc2_mean(bits[:LENGTH])
            figures[f"sinc2_spread_{variant}_{vin}"] = window_spread(columns, vdd, path)
            delays = dout_delays(columns, vdd, path)
            figures[f"dout_delay_min_ns_{variant}_{vin}"], figures[f"dout_delay_max_ns_{variant}_{vin}"] = delays
            if timed:
                figures[f"cpu_seconds_{variant}_{vin}"] = cpu_seconds(run)
        fits[variant] = offset_fit(runs)
    written, changed = variants
    for vin in INPUTS:
        figures[f"sinc2_mean_shift_{vin}"] = abs(figures[f"sinc2_mean_{changed}_{vin}"]
                                                 - figures[f"sinc2_mean_{written}_{vin}"])
        differ = np.nonzero(streams[written, vin] != streams[changed, vin])[0]
        figures[f"bits_differing_{vin}"] = int(differ.size)
        figures[f"first_differing_clock_{vin}"] = int(differ[0]) if differ.size else -1
    for variant in variants:
        figures[f"gain_{variant}"], figures[f"offset_{variant}_fs"] = fits[variant]
    figures["offset_shift_fs"] = abs(fits[changed][1] - fits[written][1])
    figures["gain_shift"] = abs(fits[changed][0] - fits[written][0]) / fits[changed][0]
    return figures


def compare_bench(folder, corner, vdd, variants, measure, name, timed=False):
    """The bench's own figures for each variant, and the shift of each from the written deck."""
    measured = {}
    for variant in variants:
        run = os.path.join(folder, corner, variant)
        path = os.path.join(run, f"{name}.txt")
        measured[variant] = measure(read_wrdata(path), vdd, path=path)
        if timed:
            measured[variant]["cpu_seconds"] = cpu_seconds(run)
    written, changed = variants
    if set(measured[written]) != set(measured[changed]):
        raise MeasureError(f"{folder}/{corner}: the two runs print different figures")
    figures = {}
    for figure in measured[written]:
        for variant in variants:
            figures[f"{figure}_{variant}"] = measured[variant][figure]
        if figure != "cpu_seconds":
            figures[f"{figure}_shift"] = measured[changed][figure] - measured[written][figure]
    return figures


def read_vdd(folder, corner):
    with open(os.path.join(folder, corner, "vdd")) as handle:
        return float(handle.read())


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m dsm_measure.tolerance")
    parser.add_argument("--bench", choices=("dc", "psrr", "wakeup"), default="dc")
    parser.add_argument("--variants", nargs=2, default=("loose", "tight"), metavar=("WRITTEN", "CHANGED"))
    parser.add_argument("--timed", action="store_true")
    parser.add_argument("folder")
    options = parser.parse_args(arguments)
    folder = options.folder
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    corners = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not corners:
        raise MeasureError(f"{folder}: no corner folders")

    worst = 0.0
    for corner in corners:
        vdd = read_vdd(folder, corner)
        if options.bench == "dc":
            figures = compare_dc(folder, corner, vdd, options.variants, options.timed)
            worst = max(worst, figures["offset_shift_fs"])
        else:
            figures = compare_bench(folder, corner, vdd, options.variants, MEASURES[options.bench],
                                    options.bench, options.timed)
        for name, value in figures.items():
            text = str(value) if isinstance(value, int) else f"{value:.6g}"
            print(f"{options.bench} {corner} {name} = {text}")
    if options.bench == "dc":
        written, changed = options.variants
        verdict = f"keep {written}" if worst < OFFSET_SHIFT_LIMIT else f"{written} moves the offset"
        print(f"dc worst offset shift {worst:.3g} FS between {written} and {changed}, "
              f"against {OFFSET_SHIFT_LIMIT:g}: {verdict}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError, ValueError) as error:
        print(f"dsm_measure.tolerance: error: {error}", file=sys.stderr)
        sys.exit(1)
