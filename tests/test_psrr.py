import numpy as np
import pytest

from dsm_measure import psrr
from dsm_measure.waves import MeasureError, write_wrdata

PERIOD = 390.625e-9
EDGE = 1e-9
VDD = 1.8
FULL_SCALE = 0.5
B1 = 0.5


def loop_waves(clocks=230, input_ripple_fs=4e-5, ripple_hz=10e3, phase=0.7, noise_fs=1e-6, seed=3):
    """An ideal first integrator with a supply ripple referred to its input, as the psrr bench writes it."""
    rng = np.random.default_rng(seed)
    edges = 100e-9 + PERIOD * np.arange(clocks)
    u = 0.25 * np.sin(2 * np.pi * 2e3 * edges + 0.3)
    x = np.zeros(clocks)
    v = np.zeros(clocks)
    for n in range(clocks - 1):
        v[n] = 1.0 if x[n] + u[n] >= 0 else -1.0
        ripple = input_ripple_fs * np.sin(2 * np.pi * ripple_hz * edges[n] + phase)
        x[n + 1] = x[n] + B1 * (u[n] - v[n] + ripple) + noise_fs * rng.standard_normal()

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
    u_points = np.concatenate((edges, t))
    columns["u"] = np.interp(t, np.sort(u_points),
                             FULL_SCALE * 0.25 * np.sin(2 * np.pi * 2e3 * np.sort(u_points) + 0.3))
    times, values = zip(*dout)
    columns["v(dout)"] = np.interp(t, times, values)
    return columns


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
def test_known_rejection(phase):
    figures = psrr.measure(loop_waves(phase=phase), VDD)
    # 20 mV on the supply against 20 uV at the input
    assert figures["psrr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["gain_b1"] == pytest.approx(B1, abs=1e-4)
    assert figures["residual_rms"] == pytest.approx(1e-6, rel=0.2)


def test_rejection_scales_with_ripple():
    figures = psrr.measure(loop_waves(input_ripple_fs=2e-4), VDD, ripple_v=0.01)
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(0.01 / 1e-4), abs=0.1)


def test_command_reads_parameters(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "psrr.txt", loop_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_RIPPLE", "0.04")
    assert psrr.cli.run(psrr.main, "dsm_measure.psrr") == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["psrr_db"]) == pytest.approx(66.02, abs=0.1)


def test_inverted_dout_is_an_error():
    columns = loop_waves()
    columns["v(dout)"] = VDD - columns["v(dout)"]
    with pytest.raises(MeasureError, match="not positive"):
        psrr.measure(columns, VDD)


def test_too_few_clocks():
    with pytest.raises(MeasureError, match="rising CLK edges"):
        psrr.measure(loop_waves(clocks=20), VDD)


def test_missing_column():
    columns = loop_waves()
    del columns["x1"]
    with pytest.raises(MeasureError, match="no column x1"):
        psrr.measure(columns, VDD)
