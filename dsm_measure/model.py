"""SNDR of the real-number model with the parameters of this corner's block runs, and the
integrator peaks against the measured swing (python3 -m dsm_measure.model)."""

import sys
from pathlib import Path

from . import blocks, cli, model_run, spectrum

POINTS = 65536
TONE_BIN = 67          # 2.62 kHz, prime, so every sample of the record is a different phase
BAND_HZ = 10.0e3
CLOCK_HZ = 1e9 / blocks.CLOCK_NS
PEAK_CLOCKS = 16384


def corner_parameters(folder):
    """Block runs through the sign-off command's header and cell netlist, written as the model's file."""
    values = blocks.parameters(cli.environment("SIGNOFF_HEADER"), cli.environment("SIGNOFF_NETLIST"),
                               folder / "blocks", cli.parameter("temp"))
    path = folder / "params.txt"
    blocks.write(path, values)
    return values, path


def tone_sndr(program, parameters, folder, level_dbfs, name):
    bits, summary = model_run.simulate(program, parameters, folder, name, POINTS,
                                       amplitude=10 ** (level_dbfs / 20), tone_bin=TONE_BIN, points=POINTS)
    top = spectrum.band_bins(POINTS, BAND_HZ, CLOCK_HZ)
    return spectrum.sndr_db(2.0 * bits - 1.0, TONE_BIN, top), bits, summary


def write_spectrum(path, bits):
    frequency, level = spectrum.spectrum_dbfs(2.0 * bits - 1.0, CLOCK_HZ)
    with open(path, "w") as handle:
        handle.write("frequency_hz,level_dbfs\n")
        for f, dbfs in zip(frequency, level):
            handle.write(f"{f:.6g},{dbfs:.3f}\n")


def main():
    folder = Path(cli.environment("SIGNOFF_DIR"))
    values, parameters = corner_parameters(folder)
    for name, value in values.items():
        cli.report(name, value)

    program = model_run.build(folder)
    sndr, bits, summary = tone_sndr(program, parameters, folder, -6.0, "tone_m6dbfs")
    write_spectrum(folder / "spectrum.csv", bits)
    cli.report("sndr_db", sndr)
    cli.report("x1_peak_m6dbfs_fs", summary["x1_peak"])
    cli.report("x2_peak_m6dbfs_fs", summary["x2_peak"])

    # peaks at -3 dBFS and 0.8 FS DC against the swing of each OTA (design review finding 10)
    _, summary = model_run.simulate(program, parameters, folder, "tone_m3dbfs", PEAK_CLOCKS,
                                    amplitude=10 ** (-3 / 20), tone_bin=TONE_BIN, points=POINTS)
    cli.report("x1_peak_m3dbfs_fs", summary["x1_peak"])
    cli.report("x2_peak_m3dbfs_fs", summary["x2_peak"])
    cli.report("clipped_m3dbfs", int(summary["x1_clipped"] + summary["x2_clipped"]))
    _, summary = model_run.simulate(program, parameters, folder, "dc_0p8", PEAK_CLOCKS, dc=0.8)
    cli.report("x1_peak_dc0p8_fs", summary["x1_peak"])
    cli.report("x2_peak_dc0p8_fs", summary["x2_peak"])
    cli.report("clipped_dc0p8", int(summary["x1_clipped"] + summary["x2_clipped"]))
    cli.report("x1_swing_fs", values["ota1_swing_v"] / blocks.FULL_SCALE_V)
    cli.report("x2_swing_fs", values["ota2_swing_v"] / blocks.FULL_SCALE_V)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.model"))
