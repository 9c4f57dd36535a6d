"""Wake-up time, common mode at READY, supply current and the sequencer cells' READY over two
power-down cycles (python3 -m dsm_measure.wakeup)."""

import sys

import numpy as np

from . import cli
from .waves import (MeasureError, average_over_clocks, clock_period, column, falling_edges,
                    rising_edges, sample)

VCM = 0.9
PD_CLOCKS = 8
ACTIVE_CLOCKS = 64
ACTIVE_DELAY_CLOCKS = 4
MIN_ACTIVE_CLOCKS = 8


def measure(columns, vdd, path="wakeup.txt"):
    t = column(columns, "time", path)
    clk = column(columns, "v(clk)", path)
    pd = column(columns, "v(pd)", path)
    pre = column(columns, "pre", path)
    ready = column(columns, "v(ready)", path)
    cells_ready = column(columns, "cells_ready", path)
    supply = column(columns, "isupply", path)
    reference = column(columns, "ireference", path)
    cm = [column(columns, "cm1", path), column(columns, "cm2", path)]
    vcm = column(columns, "vcm", path)
    inputs = [column(columns, "in1", path), column(columns, "in2", path)]
    vcmi = column(columns, "vcmi", path)
    threshold = vdd / 2

    # edges
    clock_edges = rising_edges(t, clk, threshold)
    period = clock_period(clock_edges)
    releases = falling_edges(t, pd, threshold)
    if releases.size < 2:
        raise MeasureError(f"{path}: {releases.size} PD releases, two power-down cycles needed")
    releases = releases[:2]
    assertions = rising_edges(t, pd, threshold)
    assertions = assertions[(assertions > releases[0]) & (assertions < releases[1])]
    if assertions.size == 0:
        raise MeasureError(f"{path}: PD not asserted between the two releases")
    second_power_down = assertions[0]

    ready_rises = rising_edges(t, ready, threshold)
    readies = []
    for release, limit in zip(releases, (second_power_down, t[-1])):
        later = ready_rises[(ready_rises > release) & (ready_rises <= limit)]
        if later.size == 0:
            raise MeasureError(f"{path}: READY does not rise after the PD release at {release * 1e6:.3f} us")
        readies.append(later[0])
    readies = np.array(readies)

    # READY of the routed sequencer cells against the co-simulated copy
    cells_rises = rising_edges(t, cells_ready, threshold)
    cells_errors = []
    for release, limit, ready_time in zip(releases, (second_power_down, t[-1]), readies):
        later = cells_rises[(cells_rises > release) & (cells_rises <= limit)]
        if later.size == 0:
            raise MeasureError(f"{path}: READY of the sequencer cells does not rise after the PD release at "
                               f"{release * 1e6:.3f} us")
        cells_errors.append(abs(later[0] - ready_time))

    # wake-up time and common mode at READY
    ready_us = np.max(readies - releases) * 1e6
    cm_error = max(np.max(np.abs(sample(t, node, readies) - VCM)) for node in cm)
    input_cm_error = max(np.max(np.abs(sample(t, node, readies) - sample(t, vcmi, readies))) for node in inputs)

    # VCM from the PRE release, when the CMFB capacitors stop being precharged, to READY
    pre_falls = falling_edges(t, pre, threshold)
    pre_releases = []
    for release, ready_time in zip(releases, readies):
        inside = pre_falls[(pre_falls > release) & (pre_falls < ready_time)]
        if inside.size == 0:
            raise MeasureError(f"{path}: PRE is not released between the PD release at "
                               f"{release * 1e6:.3f} us and READY")
        pre_releases.append(inside[0])
    vcm_at_pre = np.max(np.abs(sample(t, vcm, pre_releases) - VCM))
    after_pre = np.array(pre_releases) + period
    cm_after_pre = max(np.max(np.abs(sample(t, node, after_pre) - VCM)) for node in cm)
    vcm_at_ready = np.max(np.abs(sample(t, vcm, readies) - VCM))
    vcm_excursion = 0.0
    for pre_release, ready_time in zip(pre_releases, readies):
        inside = (t > pre_release) & (t < ready_time)
        window = np.concatenate((sample(t, vcm, [pre_release, ready_time]), vcm[inside]))
        vcm_excursion = max(vcm_excursion, np.max(np.abs(window - VCM)))

    # power-down current, last whole clocks before the second release
    before = clock_edges[clock_edges <= releases[1]]
    if before.size < PD_CLOCKS + 1:
        raise MeasureError(f"{path}: fewer than {PD_CLOCKS} clocks before the second PD release")
    pd_start = before[-1 - PD_CLOCKS]
    if pd_start < second_power_down:
        raise MeasureError(f"{path}: power-down shorter than {PD_CLOCKS} clocks")
    pd_current = average_over_clocks(t, supply, pd_start, period, PD_CLOCKS)
    pd_reference = average_over_clocks(t, reference, pd_start, period, PD_CLOCKS)

    # active power after the first READY
    after = clock_edges[clock_edges > readies[0]]
    if after.size < ACTIVE_DELAY_CLOCKS:
        raise MeasureError(f"{path}: too few clocks after READY")
    active_start = after[ACTIVE_DELAY_CLOCKS - 1]
    fit = int(np.floor((second_power_down - active_start) / period + 1e-9))
    active_clocks = min(ACTIVE_CLOCKS, fit)
    if active_clocks < MIN_ACTIVE_CLOCKS:
        raise MeasureError(f"{path}: only {active_clocks} whole clocks between READY and the second PD")
    active_current = average_over_clocks(t, supply, active_start, period, active_clocks)

    figures = {
        "ready_us": ready_us,
        "cm_error_mv": cm_error * 1e3,
        "input_cm_error_mv": input_cm_error * 1e3,
        "pd_ua": pd_current * 1e6,
        "pd_reference_ua": pd_reference * 1e6,
        "active_uw": active_current * vdd * 1e6,
        "vcm_at_pre_mv": vcm_at_pre * 1e3,
        "vcm_at_ready_mv": vcm_at_ready * 1e3,
        "vcm_excursion_mv": vcm_excursion * 1e3,
        "cm_after_pre_mv": cm_after_pre * 1e3,
        "cells_ready_error_ns": max(cells_errors) * 1e9,
    }
    if active_clocks < ACTIVE_CLOCKS:
        figures["active_clocks"] = active_clocks
    return figures


def main():
    vdd = cli.parameter("vdd", 1.8)
    path, columns = cli.wave_file("wakeup.txt")
    for name, value in measure(columns, vdd, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.wakeup"))
