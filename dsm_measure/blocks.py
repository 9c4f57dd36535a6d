"""The model's parameters from block runs at one corner.

Coefficients come from the capacitor units in the netlists, the OTAs' gain, feedback factor and
loop crossing from the loop benches, swing and slew from their own benches, the offsets from the
integrator and comparator runs, and the noise from .noise (an estimate).
"""

from pathlib import Path

import numpy as np

from . import capacitors, loop, ngspice
from .waves import MeasureError, column, read_wrdata

ROOT = ngspice.ROOT
FULL_SCALE_V = 0.5
CLOCK_NS = 390.625
# Phase 2 lasts half a clock less the non-overlap. 180 ns stays inside it with the clock
# generator's widest non-overlap (13.6 ns at ss_cold).
SETTLE_NS = 180.0
NOISE_BAND_HZ = (200.0, 10.0e3)
SEED = 1
# The swing ends where the OTA's incremental gain has fallen to a tenth of its value at balance.
GAIN_DROP = 10.0
# reference step of integ_slew: x1 starts to move at 20 ns, x2 when PH2 rises at 28 ns
SLEW_STARTS_NS = (20.0, 28.0)


def swing(output, difference, path="swing.txt"):
    """Differential output swing, the smaller of the two sides, from a ramp of the output.

    output and difference are the OTA's output and input differences along the ramp.
    """
    output = np.asarray(output, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if output.size < 10 or output[-1] - output[0] < 0.5 or output.min() > -0.2 or output.max() < 0.2:
        raise MeasureError(f"{path}: the output does not ramp across zero "
                           f"({output.min():.3g} to {output.max():.3g} V)")
    grid = np.arange(np.ceil(output.min() / 0.01) * 0.01, output.max(), 0.01)
    order = np.argsort(output, kind="stable")
    inputs = np.interp(grid, output[order], difference[order])
    steps = np.diff(inputs)
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: the input difference does not rise with the output, "
                           "so the OTA is not in a negative-feedback loop")
    gain = 0.01 / steps
    levels = 0.5 * (grid[1:] + grid[:-1])
    balance = np.argmin(np.abs(levels))
    low = gain[balance] / GAIN_DROP
    limits = []
    for side in (range(balance, gain.size), range(balance, -1, -1)):
        crossing = next((i for i in side if gain[i] < low), None)
        if crossing is None:
            raise MeasureError(f"{path}: the gain keeps a tenth of {gain[balance]:.3g} "
                               "over the whole ramp, so the swing lies beyond it")
        before = crossing - 1 if side.step > 0 else crossing + 1
        fraction = np.log(gain[before] / low) / np.log(gain[before] / gain[crossing])
        limits.append(abs(levels[before] + fraction * (levels[crossing] - levels[before])))
    return min(limits), gain[balance]


def slew_rate(t, v, start, path="slew.txt"):
    """Slew rate of a large step that begins at start: the mean slope between 20 % and 80 % of
    the way from its farthest point (after the feedthrough through Ci) to where it settles."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    after = t >= start
    if np.count_nonzero(after) < 10:
        raise MeasureError(f"{path}: no data after the step at {start:.3g} s")
    t, v = t[after], v[after]
    final = v[-1]
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    step = np.max(np.abs(v - final))
    if step <= 0 or np.ptp(v[tail]) > 0.01 * step:
        raise MeasureError(f"{path}: the step after {start:.3g} s has not settled by the end")
    far = int(np.argmax(np.abs(v - final)))
    extreme = v[far]
    times = []
    for share in (0.2, 0.8):
        level = extreme + share * (final - extreme)
        beyond = np.nonzero((v[far:] - level) * np.sign(final - extreme) >= 0)[0]
        i = far + beyond[0]
        fraction = (level - v[i - 1]) / (v[i] - v[i - 1])
        times.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
    return 0.6 * abs(final - extreme) / (times[1] - times[0])


def loop_figures(columns, path):
    figures = loop.measure(columns, path)
    _, _, amplifier = loop.responses(columns, loop.DIFFERENTIAL, path)
    return {"gain": float(abs(amplifier[0])), "beta": figures["feedback_low"],
            "loop_mhz": figures["loop_mhz"], "ugf_mhz": figures["ugf_mhz"]}


def _bench(name, header, netlist, folder):
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    text = ngspice.assemble(ROOT / "benches" / f"{name}.sp", header, netlist, where)
    return ngspice.run(text, where, "run"), where


def _pair(text, cell, pairs, dw_um):
    parts = [capacitors.between(text, cell, first, second, dw_um) for first, second in pairs]
    if any(part.units == 0 for part in parts):
        raise MeasureError(f"{cell}: no MIM unit between one of {pairs}")
    return parts


def parameters(header, netlist, folder, temperature_c):
    """Run the block benches through the header and the cell netlist; the model's parameters."""
    cells = Path(netlist).read_text()

    output, where = _bench("integ_slew", header, netlist, folder)
    large = ngspice.values(output, ["mim_ca_ff_um2", "mim_dw_um", "ota1_offset_mv"], "integ_slew")
    ca, dw = large["mim_ca_ff_um2"], large["mim_dw_um"]
    waves = read_wrdata(where / "slew.txt")
    t = column(waves, "time")
    slew1 = slew_rate(t, column(waves, "vod1"), SLEW_STARTS_NS[0] * 1e-9, "integ_slew vod1")
    slew2 = slew_rate(t, column(waves, "vod2"), SLEW_STARTS_NS[1] * 1e-9, "integ_slew vod2")

    _, where = _bench("ota_swing", header, netlist, folder)
    waves = read_wrdata(where / "swing.txt")
    swing1, _ = swing(column(waves, "vod1"), column(waves, "vid1"), "ota_swing OTA1")
    swing2, _ = swing(column(waves, "vod2"), column(waves, "vid2"), "ota_swing OTA2")

    _, where = _bench("ota1_loop", header, netlist, folder)
    ota1 = loop_figures(read_wrdata(where / "loop.txt"), "ota1_loop loop.txt")
    _, where = _bench("ota2_loop", header, netlist, folder)
    ota2 = loop_figures(read_wrdata(where / "loop.txt"), "ota2_loop loop.txt")

    output, _ = _bench("ota1_noise", header, netlist, folder)
    noise = ngspice.values(output, ["flicker_v2", "thermal_v2"], "ota1_noise")
    output, _ = _bench("comparator", header, netlist, folder)
    comparator = ngspice.values(output, ["offset_signed_mv"], "comparator")

    # capacitor ratios: the extracted integ1 and the summer from the cell netlist, integ2 from its own file
    cs1 = _pair(cells, "integ1", [("tsp", "bsp"), ("tsn", "bsn")], dw)
    ci1 = _pair(cells, "integ1", [("gn", "outp"), ("gp", "outn")], dw)
    integ2 = (ROOT / "spice" / "integ2.spice").read_text()
    cs2 = _pair(integ2, "integ2", [("tsp", "bsp"), ("tsn", "bsn")], dw)
    ci2 = _pair(integ2, "integ2", [("gn", "outp"), ("gp", "outn")], dw)
    cu = _pair(cells, "summer", [("outp", "bup"), ("outn", "bun")], dw)
    cf1 = _pair(cells, "summer", [("outp", "bf1p"), ("outn", "bf1n")], dw)
    cf2 = _pair(cells, "summer", [("outp", "bf2p"), ("outn", "bf2n")], dw)
    summing = [capacitors.on_net(cells, "summer", net, dw) for net in ("outp", "outn")]

    def farads(parts):
        return sum(part.farads(ca) for part in parts)

    # The comparator decides high above its offset at its inputs, which the summer's divider
    # scales down from u + k1 x1 + k2 x2 by Cu over the whole summing node.
    summer_scale = farads(cu) / farads(summing)
    comparator_offset_fs = -comparator["offset_signed_mv"] * 1e-3 / (summer_scale * FULL_SCALE_V)

    return {
        "full_scale_v": FULL_SCALE_V,
        "clock_ns": CLOCK_NS,
        "settle_ns": SETTLE_NS,
        "temperature_c": temperature_c,
        "b1": farads(cs1) / farads(ci1),
        "c2": farads(cs2) / farads(ci2),
        "k1": farads(cf1) / farads(cu),
        "k2": farads(cf2) / farads(cu),
        "ota1_gain": ota1["gain"],
        "ota1_beta": ota1["beta"],
        "ota1_loop_mhz": ota1["loop_mhz"],
        "ota1_slew_v_us": slew1 * 1e-6,
        "ota1_swing_v": swing1,
        "ota1_offset_mv": large["ota1_offset_mv"],
        "ota2_gain": ota2["gain"],
        "ota2_beta": ota2["beta"],
        "ota2_loop_mhz": ota2["loop_mhz"],
        "ota2_slew_v_us": slew2 * 1e-6,
        "ota2_swing_v": swing2,
        "comparator_offset_fs": comparator_offset_fs,
        "cs1_pf": farads(cs1) / 2 * 1e12,
        "cs2_pf": farads(cs2) / 2 * 1e12,
        "ota1_white_v2_hz": noise["thermal_v2"] / (NOISE_BAND_HZ[1] - NOISE_BAND_HZ[0]),
        "ota1_flicker_v2": noise["flicker_v2"],
        "seed": SEED,
        # the record of the run, not read by the model
        "ota1_ugf_mhz": ota1["ugf_mhz"],
        "ota2_ugf_mhz": ota2["ugf_mhz"],
        "comparator_offset_mv": comparator["offset_signed_mv"],
        "cs1_units": sum(part.units for part in cs1),
        "ci1_units": sum(part.units for part in ci1),
        "cu_units": sum(part.units for part in cu),
        "cf1_units": sum(part.units for part in cf1),
        "cf2_units": sum(part.units for part in cf2),
    }


def write(path, values):
    with open(path, "w") as handle:
        handle.write("# model parameters from the block runs of one corner\n")
        for name, value in values.items():
            handle.write(f"{name} = {value:.9g}\n")
