"""Sinc2 mean of the real-number model against the transistor dc run at the same corner and input
(python3 -m dsm_measure.agreement)."""

import sys
from pathlib import Path

import numpy as np

from . import cli, dc, model_run, ngspice
from .model import corner_parameters
from .sinc2 import LENGTH, sinc2_mean
from .waves import read_wrdata


def main():
    folder = Path(cli.environment("SIGNOFF_DIR"))
    vin_fs = cli.parameter("vin_fs")
    vdd = cli.parameter("vdd")

    # the model with this corner's parameters, bits taken at the same edges after READY as dc's
    _, parameters = corner_parameters(folder)
    program = model_run.build(folder)
    model_bits, _ = model_run.simulate(program, parameters, folder, "dc", LENGTH, dc=vin_fs,
                                       skip=dc.FIRST_EDGE_AFTER_READY - 1, trace=True)

    # the transistors: benches/dc.sp as it stands, with the extracted first integrator
    where = folder / "dc"
    where.mkdir(parents=True, exist_ok=True)
    deck = ngspice.assemble(ngspice.ROOT / "benches" / "dc.sp", cli.environment("SIGNOFF_HEADER"),
                            cli.environment("SIGNOFF_NETLIST"), where, {"vin_fs": vin_fs})
    ngspice.run(deck, where, "run")
    path = where / "dc.txt"
    transistor_bits = dc.bits_after_ready(read_wrdata(path), vdd, str(path))

    model_mean = sinc2_mean(model_bits)
    transistor_mean = sinc2_mean(transistor_bits)
    differing = np.nonzero(model_bits != transistor_bits)[0]
    cli.report("mean_delta", abs(model_mean - transistor_mean))
    cli.report("model_mean", model_mean)
    cli.report("transistor_mean", transistor_mean)
    cli.report("bits_differing", int(differing.size))
    cli.report("first_differing_bit", int(differing[0]) if differing.size else LENGTH)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.agreement"))
