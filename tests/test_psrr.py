import re
import shutil

import numpy as np
import pytest

from dsm_measure import psrr
from dsm_measure.waves import MeasureError, read_wrdata, write_wrdata

CASES = __file__.rsplit("/", 1)[0] + "/cases"
PERIOD = 390.625e-9
EDGE = 1e-9
VDD = 1.8
FULL_SCALE = 0.5
B1 = 0.5
CLOCKS = 275
READY_CLOCK = 10
VIN_FS = 0.1

# ripple and residual (FS a clock) of the psrr bench at tt, mismatch sample 1
RIPPLE = 0.05
BENCH_RESIDUAL = 7.2e-6


def loop(clocks=CLOCKS, input_ripple_fs=1e-4, ripple_v=RIPPLE, ripple_hz=10e3, phase=0.7,
         offset_fs=0.0, noise_fs=1e-6, wander_fs=0.0, vin_fs=VIN_FS, ready_clock=READY_CLOCK, seed=3):
    """An ideal first integrator in a first-order loop on a DC input, with a supply ripple and an
    offset referred to its input, as the psrr bench writes it; also the decision of each clock."""
    rng = np.random.default_rng(seed)
    edges = 100e-9 + PERIOD * np.arange(clocks)

    # input sampled and ripple taken at the end of phase 1 (CLK falls)
    sampled = edges + PERIOD / 2
    x = np.zeros(clocks)
    v = np.zeros(clocks)
    for n in range(clocks - 1):
        v[n] = 1.0 if x[n] + vin_fs >= 0 else -1.0
        ripple = input_ripple_fs * np.sin(2 * np.pi * ripple_hz * sampled[n] + phase)
        error = noise_fs * rng.standard_normal() + wander_fs * np.sin(2 * np.pi * 3 * ripple_hz * sampled[n])
        x[n + 1] = x[n] + B1 * (vin_fs - v[n] + ripple + offset_fs) + error

    clk, x1, dout = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for n, edge in enumerate(edges):
        clk += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD),
                (edge + PERIOD / 2 - EDGE / 2, VDD), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
        if n + 1 < clocks:
            # decision after CLK falls, x1 moves in the second phase
            dout += [(edge + PERIOD / 2 + 5e-9, dout[-1][1]), (edge + PERIOD / 2 + 6e-9, VDD * (v[n] > 0))]
            x1 += [(edge + PERIOD / 2 + 10e-9, x[n] * FULL_SCALE), (edge + PERIOD / 2 + 40e-9, x[n + 1] * FULL_SCALE)]
    end = edges[-1] + PERIOD * 0.75

    # READY rises just after a rising CLK edge, as the sequencer's flop drives it
    ready = [(0.0, 0.0), (end, 0.0)]
    if ready_clock is not None:
        ready_at = edges[ready_clock] + 0.6e-9
        ready = [(0.0, 0.0), (ready_at, 0.0), (ready_at + 0.2e-9, VDD), (end, VDD)]

    t = np.unique(np.concatenate(([p[0] for p in clk + x1 + dout + ready], edges, [end])))
    times, values = zip(*clk)
    columns = {"time": t, "v(clk)": np.interp(t, times, values)}
    times, values = zip(*x1)
    columns["x1"] = np.interp(t, times, values)
    columns["u"] = np.full_like(t, FULL_SCALE * vin_fs)
    times, values = zip(*dout)
    columns["v(dout)"] = np.interp(t, times, values)
    times, values = zip(*ready)
    columns["v(ready)"] = np.interp(t, times, values)
    columns["v(vdd)"] = VDD + ripple_v * np.sin(2 * np.pi * ripple_hz * t)
    return columns, v


def loop_waves(**options):
    return loop(**options)[0]


def ripple_for(rejection_db, ripple_v=RIPPLE):
    """Input-referred ripple in FS that reads as the given rejection."""
    return ripple_v / 10 ** (rejection_db / 20) / FULL_SCALE


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
def test_known_rejection(phase):
    figures = psrr.measure(loop_waves(input_ripple_fs=ripple_for(60), phase=phase), VDD)
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(RIPPLE * 1e3, rel=1e-3)
    assert figures["gain_b1"] == pytest.approx(B1, abs=1e-4)
    assert figures["residual_rms"] == pytest.approx(1e-6, rel=0.2)


def test_rejection_follows_measured_ripple():
    figures = psrr.measure(loop_waves(input_ripple_fs=2e-4, ripple_v=0.01), VDD)
    assert figures["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(0.01 / 1e-4), abs=0.1)


@pytest.mark.parametrize("phase", [0.0, 1.3, 4.0])
def test_fifty_db_with_bench_residual(phase):
    figures = psrr.measure(loop_waves(input_ripple_fs=ripple_for(50), phase=phase,
                                      noise_fs=BENCH_RESIDUAL), VDD)
    assert figures["psrr_db"] == pytest.approx(50.0, abs=1.0)
    assert figures["residual_rms"] == pytest.approx(BENCH_RESIDUAL, rel=0.2)
    assert figures["floor_db"] >= 60


def test_floor_follows_residual():
    # white residual of sigma over 256 increments: sine and cosine errors of sigma sqrt(2/256) each
    for noise in (1e-5, 1e-4, 1e-3):
        figures = psrr.measure(loop_waves(input_ripple_fs=ripple_for(50), noise_fs=noise), VDD)
        floor_ripple = np.hypot(1, 1) * noise * np.sqrt(2 / 256) / B1 * FULL_SCALE
        expected = 20 * np.log10(RIPPLE / floor_ripple)
        assert expected - 2.5 < figures["floor_db"] < expected + 0.5


def test_floor_sees_a_residual_that_is_not_white():
    # a 30 kHz error of 5e-5 FS in each increment, next to the ripple's bin, which the least-squares
    # error of a white residual of the same size would miss
    white = psrr.measure(loop_waves(input_ripple_fs=ripple_for(50), noise_fs=5e-5), VDD)
    tone = psrr.measure(loop_waves(input_ripple_fs=ripple_for(50), noise_fs=1e-6, wander_fs=5e-5 * np.sqrt(2)),
                        VDD)
    assert tone["residual_rms"] == pytest.approx(white["residual_rms"], rel=0.2)
    floor_ripple = 5e-5 * np.sqrt(2) / np.sqrt(8) / B1 * FULL_SCALE
    assert tone["floor_db"] == pytest.approx(20 * np.log10(RIPPLE / floor_ripple), abs=0.5)
    assert tone["floor_db"] < white["floor_db"] - 10


def test_floor_is_low_for_a_large_residual():
    figures = psrr.measure(loop_waves(input_ripple_fs=ripple_for(50), noise_fs=2e-3), VDD)
    assert figures["floor_db"] < 60


@pytest.mark.parametrize("offset", [0.012, -0.007])
def test_offset_sign_and_size(offset):
    figures = psrr.measure(loop_waves(offset_fs=offset, noise_fs=BENCH_RESIDUAL), VDD)
    assert figures["offset_signed_fs"] == pytest.approx(offset, abs=2e-4)
    assert figures["offset_fs"] == pytest.approx(abs(offset), abs=2e-4)


def test_no_offset_reads_near_zero():
    figures = psrr.measure(loop_waves(noise_fs=BENCH_RESIDUAL), VDD)
    assert figures["offset_fs"] < 2e-4


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "psrr.txt", loop_waves(input_ripple_fs=ripple_for(60), ripple_v=2 * RIPPLE))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert psrr.cli.run(psrr.main, "dsm_measure.psrr") == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["psrr_db"]) == pytest.approx(60 + 20 * np.log10(2), abs=0.1)
    assert float(lines["ripple_mv"]) == pytest.approx(2e3 * RIPPLE, rel=1e-3)
    assert {"floor_db", "offset_fs", "offset_signed_fs", "mean_error", "fit_start_clocks"} <= set(lines)


def test_shorter_than_one_period():
    with pytest.raises(MeasureError, match="falling CLK edges after READY, 261 needed"):
        psrr.measure(loop_waves(clocks=265), VDD)


def test_window_not_one_ripple_period():
    with pytest.raises(MeasureError, match="ripple periods"):
        psrr.measure(loop_waves(), VDD, ripple_hz=12e3)


def test_no_ripple_on_supply():
    with pytest.raises(MeasureError, match="ripple on v\\(vdd\\)"):
        psrr.measure(loop_waves(ripple_v=0.0), VDD)


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert psrr.cli.run(psrr.main, "dsm_measure.psrr") == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file(tmp_path, monkeypatch, capsys):
    shutil.copy(f"{CASES}/psrr_garbled.txt", tmp_path / "psrr.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert psrr.cli.run(psrr.main, "dsm_measure.psrr") == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_garbled_case_has_the_bench_columns():
    # the case fails on its bad value alone, not on a missing column
    with pytest.raises(MeasureError, match="not a row of numbers"):
        read_wrdata(f"{CASES}/psrr_garbled.txt")
    with open(f"{CASES}/psrr_garbled.txt") as handle:
        assert handle.readline().split() == ["time", "v(clk)", "x1", "u", "v(dout)", "v(ready)", "v(vdd)"]


def test_inverted_dout_is_an_error():
    columns = loop_waves()
    columns["v(dout)"] = VDD - columns["v(dout)"]
    with pytest.raises(MeasureError, match="not positive"):
        psrr.measure(columns, VDD)


@pytest.mark.parametrize("name", ["x1", "v(vdd)", "v(ready)"])
def test_missing_column(name):
    columns = loop_waves()
    del columns[name]
    with pytest.raises(MeasureError, match=re.escape(f"no column {name}")):
        psrr.measure(columns, VDD)


def test_fit_starts_after_ready():
    # the dc bench's window starts at the fifth rising edge after READY, the fit at the falling
    # edge half a clock before it
    figures = psrr.measure(loop_waves(), VDD)
    assert figures["fit_start_clocks"] == pytest.approx(4.5 - 0.6e-9 / PERIOD, abs=1e-3)


def test_fit_moves_with_ready():
    early = psrr.measure(loop_waves(input_ripple_fs=ripple_for(60)), VDD)
    late = psrr.measure(loop_waves(input_ripple_fs=ripple_for(60), clocks=CLOCKS + 3, ready_clock=READY_CLOCK + 3),
                        VDD)
    assert late["fit_start_clocks"] == pytest.approx(early["fit_start_clocks"], abs=1e-9)
    assert late["residual_rms"] != early["residual_rms"]


def test_fit_never_starts_before_ready():
    # READY too late for a whole window after it; the fit must not fall back on earlier clocks
    with pytest.raises(MeasureError, match="after READY"):
        psrr.measure(loop_waves(ready_clock=READY_CLOCK + 10), VDD)


def test_ready_never_rising():
    with pytest.raises(MeasureError, match="READY never rises"):
        psrr.measure(loop_waves(ready_clock=None), VDD)


def test_ready_falling_inside_the_fit():
    columns = loop_waves()
    t = columns["time"]
    columns["v(ready)"] = np.where((t > 60e-6) & (t < 61e-6), 0.0, columns["v(ready)"])
    with pytest.raises(MeasureError, match="READY falls inside the fit"):
        psrr.measure(columns, VDD)


def test_mean_error_reads_the_bitstream():
    columns, v = loop(noise_fs=BENCH_RESIDUAL)
    figures = psrr.measure(columns, VDD)

    # decisions of the falling edges that the 5th to 260th rising edges after READY read
    first = READY_CLOCK + 4
    levels = v[first:first + 256]
    k = np.arange(256)
    weights = np.minimum(k + 1, 256 - k)
    expected = np.sum(weights * levels) / np.sum(weights) - VIN_FS
    assert figures["signed_mean_error"] == pytest.approx(expected, abs=1e-12)
    assert figures["mean_error"] == pytest.approx(abs(expected), abs=1e-12)


@pytest.mark.parametrize("offset", [0.012, -0.007])
def test_mean_error_follows_an_offset(offset):
    # a first-order loop balances its integrator, so the bitstream's mean is the input plus the offset
    figures = psrr.measure(loop_waves(offset_fs=offset, noise_fs=BENCH_RESIDUAL), VDD)
    assert figures["signed_mean_error"] == pytest.approx(offset, abs=1.5e-3)


def test_mean_error_against_vin_fs():
    figures = psrr.measure(loop_waves(vin_fs=-0.3), VDD, vin_fs=-0.3)
    assert figures["mean_error"] < 2e-3


def test_input_other_than_vin_fs():
    with pytest.raises(MeasureError, match="not vin_fs"):
        psrr.measure(loop_waves(vin_fs=0.25), VDD)
