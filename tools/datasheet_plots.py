"""Datasheet plots in doc/ from the folders of a recorded sign-off run (make plots)."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from dsm_measure.waves import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.4, 3.6)
DPI = 100


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def values(spec):
    """Rows of the run's values.csv as (row, where, value)."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        return [(row["row"], row["where"], float(row["value"])) for row in csv.DictReader(handle)]


def printed(log, name):
    """The last 'name = number' that a bench printed in its log."""
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: no such file")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", open(log).read(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{log}: {name} is not printed")
    return float(found[-1])


# sinc2 mean error at the DC inputs, transistors beside the model

def dc_error(spec, out):
    rows = values(spec)
    fig, axis = figure()
    for index, corner in enumerate(CORNERS):
        points = []
        for row, where, value in rows:
            match = re.fullmatch(rf"{corner} vin_fs=(\S+)", where)
            if row == "dc_mean" and match:
                vin = float(match.group(1))
                log = os.path.join(spec, "dc", f"{corner}_vin_fs_{match.group(1)}", "post.log")
                points.append((vin, printed(log, "signed_error")))
        if not points:
            raise MeasureError(f"{spec}: no dc_mean rows at {corner}")
        points.sort()
        vin, error = np.array(points).T
        axis.plot(vin, error, "o-", color=f"C{index}", label=f"transistors, {corner}")

        model = []
        for vin_text in ("-0.5", "0.5"):
            log = os.path.join(spec, "agreement", f"{corner}_vin_fs_{vin_text}", "command.log")
            model.append((float(vin_text), printed(log, "model_mean") - float(vin_text)))
        vin, error = np.array(model).T
        axis.plot(vin, error, "x", color=f"C{index}", markersize=9, label=f"model, {corner}")
    axis.set_ylim(-0.0025, 0.0025)
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("sinc2 mean minus input (FS)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, os.path.join(out, "dc_error.png"))


# wake-up on transistors at typical

def wakeup(spec, out):
    path = os.path.join(spec, "wakeup", "tt", "wakeup.txt")
    columns = read_wrdata(path)
    t = columns["time"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=DPI, sharex=True)
    for axis in (top, bottom):
        axis.grid(True, color="#dddddd", linewidth=0.6)
    top.plot(t, columns["v(pd)"], label="PD", linewidth=0.9)
    top.plot(t, columns["pre"], label="PRE", linewidth=0.9)
    top.plot(t, columns["v(ready)"], label="READY", linewidth=0.9)
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="right")
    bottom.plot(t, columns["cm1"], label="integrator 1 output CM", linewidth=0.9)
    bottom.plot(t, columns["cm2"], label="integrator 2 output CM", linewidth=0.9)
    bottom.plot(t, columns["vcm"], label="VCM", linewidth=0.9)
    bottom.set_ylim(0.6, 1.9)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="upper right")
    save(fig, os.path.join(out, "wakeup.png"))


# model output spectrum at typical and at the corner of least SNDR

def spectrum(spec, out):
    rows = [(where, value) for row, where, value in values(spec) if row == "sndr"]
    if not rows:
        raise MeasureError(f"{spec}: no sndr rows")
    worst = min(rows, key=lambda row: row[1])[0]
    fig, axis = figure()
    for index, corner in enumerate(dict.fromkeys(["tt", worst])):
        path = os.path.join(spec, "model", corner, "spectrum.csv")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        data = np.genfromtxt(path, delimiter=",", names=True)
        sndr = dict(rows)[corner]
        axis.semilogx(data["frequency_hz"][1:], data["level_dbfs"][1:], linewidth=0.6,
                      color=f"C{index}", label=f"{corner}, SNDR {sndr:.1f} dB")
    axis.axvline(10e3, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlim(100, 1.28e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.legend(fontsize=7, loc="upper left")
    save(fig, os.path.join(out, "spectrum.png"))


# SNDR against input level, from the model sweep

def sndr_level(spec, out):
    path = os.path.join(out, "model_sweep.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (make sweep)")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    fig, axis = figure()
    for index, corner in enumerate(CORNERS):
        mine = [(float(row["level_dbfs"]), float(row["sndr_db"])) for row in rows if row["corner"] == corner]
        if not mine:
            raise MeasureError(f"{path}: no rows at {corner}")
        level, sndr = np.array(sorted(mine)).T
        axis.plot(level, sndr, "o-", markersize=3, color=f"C{index}", label=corner)
    axis.axhline(80, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 10 kHz (dB)")
    axis.legend(fontsize=7)
    save(fig, os.path.join(out, "sndr_level.png"))


PLOTS = {"dc_error": dc_error, "wakeup": wakeup, "spectrum": spectrum, "sndr_level": sndr_level}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run (build/signoff/dsm/spec)")
    parser.add_argument("--out", default="doc")
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_intermixed_args()
    try:
        for name in args.plots:
            PLOTS[name](args.spec, args.out)
    except MeasureError as error:
        print(f"datasheet plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
