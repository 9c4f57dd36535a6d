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
CLOCKS = 260

# ripple and residual (FS a clock) of the psrr bench at tt, mismatch sample 1
RIPPLE = 0.05
BENCH_RESIDUAL = 9.8e-5


def loop_waves(clocks=CLOCKS, input_ripple_fs=1e-4, ripple_v=RIPPLE, ripple_hz=10e3, phase=0.7,
               offset_fs=0.0, noise_fs=1e-6, wander_fs=0.0, seed=3):
    """An ideal first integrator in a first-order loop, with a supply ripple and an offset referred
    to its input, as the psrr bench writes it."""
    rng = np.random.default_rng(seed)
    edges = 100e-9 + PERIOD * np.arange(clocks)

    def signal(t):
        return 0.25 * np.sin(2 * np.pi * 2e3 * t + 0.3)

    # input sampled and ripple taken at the end of phase 1 (CLK falls)
    sampled = edges + PERIOD / 2
    u = signal(sampled)
    x = np.zeros(clocks)
    v = np.zeros(clocks)
    for n in range(clocks - 1):
        v[n] = 1.0 if x[n] + u[n] >= 0 else -1.0
        ripple = input_ripple_fs * np.sin(2 * np.pi * ripple_hz * sampled[n] + phase)
        error = noise_fs * rng.standard_normal() + wander_fs * np.sin(2 * np.pi * 3 * ripple_hz * sampled[n])
        x[n + 1] = x[n] + B1 * (u[n] - v[n] + ripple + offset_fs) + error

    clk, x1, dout = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for n, edge in enumerate(edges):
        clk += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD),
                (edge + PERIOD / 2 - EDGE / 2, VDD), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
        if n + 1 < clocks:
            # decision after CLK falls, x1 moves in the second phase
            dout += [(edge + PERIOD / 2 + 5e-9, dout[-1][1]), (edge + PERIOD / 2 + 6e-9, VDD * (v[n] > 0))]
            x1 += [(edge + PERIOD / 2 + 10e-9, x[n] * FULL_SCALE), (edge + PERIOD / 2 + 40e-9, x[n + 1] * FULL_SCALE)]
    end = edges[-1] + PERIOD * 0.75

    t = np.unique(np.concatenate(([p[0] for p in clk + x1 + dout], edges, [end])))
    times, values = zip(*clk)
    columns = {"time": t, "v(clk)": np.interp(t, times, values)}
    times, values = zip(*x1)
    columns["x1"] = np.interp(t, times, values)
    columns["u"] = FULL_SCALE * signal(t)
    times, values = zip(*dout)
    columns["v(dout)"] = np.interp(t, times, values)
    columns["v(vdd)"] = VDD + ripple_v * np.sin(2 * np.pi * ripple_hz * t)
    return columns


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
    assert {"floor_db", "offset_fs", "offset_signed_fs"} <= set(lines)


def test_shorter_than_one_period():
    with pytest.raises(MeasureError, match="257 needed"):
        psrr.measure(loop_waves(clocks=250), VDD)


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
        assert handle.readline().split() == ["time", "v(clk)", "x1", "u", "v(dout)", "v(vdd)"]


def test_inverted_dout_is_an_error():
    columns = loop_waves()
    columns["v(dout)"] = VDD - columns["v(dout)"]
    with pytest.raises(MeasureError, match="not positive"):
        psrr.measure(columns, VDD)


@pytest.mark.parametrize("name", ["x1", "v(vdd)"])
def test_missing_column(name):
    columns = loop_waves()
    del columns[name]
    with pytest.raises(MeasureError, match=re.escape(f"no column {name}")):
        psrr.measure(columns, VDD)
