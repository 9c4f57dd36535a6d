import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from dsm_measure import loop
from dsm_measure.waves import MeasureError, read_wrdata, write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = np.logspace(3, 9, 6 * 40 + 1)

# differential: an inverting transconductor with Ci from its input to its output
GM = 1e-3
GO = 0.5e-6
CI = 6e-12
CG = 3.2e-12
CL = 0.7e-12
BETA = CI / (CI + CG)
CL_EFFECTIVE = CL + CI * (1 - BETA)

# common mode: the sinks' transconductance with the CMFB capacitors back to their gates
GM_CM = 60e-6
GO_CM = 0.2e-6
C_CMFB = 1e-12
C_CMC = 5e-12
CL_CM = 1.5e-12
SECOND_CM = 20e6


def gain(f, gm, second):
    return gm / (1 + 1j * f / second) if second else gm + 0j * f


def matrix(f, gm, go, c_feedback, c_input, c_load, second=None):
    """Impedances z_ii, z_oi, z_io, z_oo of the two-node circuit, with y_oi holding the feedforward."""
    s = 2j * np.pi * f
    y_ii = s * (c_feedback + c_input)
    y_io = -s * c_feedback
    y_oi = -s * c_feedback + gain(f, gm, second)
    y_oo = s * (c_feedback + c_load) + go
    det = y_ii * y_oo - y_io * y_oi
    return y_oo / det, -y_oi / det, -y_io / det, y_ii / det


def columns_of(dm, cm, feedback_caps=BETA, f=F):
    names = {"dm": ("gg", "og", "go", "oo"), "cm": ("cc", "oc", "co", "oo")}
    columns = {"frequency": f}
    for mode, z in (("dm", dm), ("cm", cm)):
        for suffix, values in zip(names[mode], z):
            columns[f"{mode}_{suffix}_re"] = values.real
            columns[f"{mode}_{suffix}_im"] = values.imag
    columns["feedback_caps"] = np.full(len(f), feedback_caps)
    return columns


def differential(second=None, gm=GM, f=F):
    return matrix(f, gm, GO, CI, CG, CL, second)


def common_mode(f=F):
    return matrix(f, GM_CM, GO_CM, C_CMFB, C_CMC, CL_CM, SECOND_CM)


def amplifier(f, second=None):
    return gain(f, GM, second) / (2j * np.pi * f * CL_EFFECTIVE + GO)


def cm_loop(f):
    beta = C_CMFB / (C_CMFB + C_CMC)
    load = CL_CM + C_CMFB * (1 - beta)
    return beta * gain(f, GM_CM, SECOND_CM) / (2j * np.pi * f * load + GO_CM)


def crossing(h):
    return brentq(lambda f: abs(h(f)) - 1, F[0], F[-1], xtol=1e-3)


def margin(h, f):
    return 180 + np.degrees(np.angle(h(f)))


def test_one_pole_crossings_and_margins():
    figures = loop.measure(columns_of(differential(), common_mode()))

    ugf = crossing(amplifier)
    assert ugf == pytest.approx(GM / (2 * np.pi * CL_EFFECTIVE), rel=1e-3)
    loop_crossing = crossing(lambda f: BETA * amplifier(f))
    cm_crossing = crossing(cm_loop)

    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["loop_mhz"] == pytest.approx(loop_crossing / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin(lambda f: BETA * amplifier(f), loop_crossing),
                                              abs=0.2)
    assert figures["cm_loop_mhz"] == pytest.approx(cm_crossing / 1e6, rel=2e-3)
    assert figures["cm_pm_deg"] == pytest.approx(margin(cm_loop, cm_crossing), abs=0.2)
    assert figures["crossing_ratio"] == pytest.approx(BETA, rel=3e-3)
    assert figures["feedback_low"] == pytest.approx(BETA, rel=1e-6)
    assert figures["crossing_error"] < 3e-3


def test_second_pole_moves_the_crossing_ratio():
    second = 1.5 * GM / (2 * np.pi * CL_EFFECTIVE)
    figures = loop.measure(columns_of(differential(second), common_mode()))

    ugf = crossing(lambda f: amplifier(f, second))
    loop_crossing = crossing(lambda f: BETA * amplifier(f, second))
    error = (loop_crossing / ugf - BETA) / BETA
    assert 0.05 < error < 0.15
    assert figures["crossing_error"] == pytest.approx(error, abs=3e-3)
    assert figures["pm_deg"] == pytest.approx(
        margin(lambda f: BETA * amplifier(f, second), loop_crossing), abs=0.2)


def test_crossing_error_against_the_capacitances():
    figures = loop.measure(columns_of(differential(), common_mode(), feedback_caps=BETA / 2))
    assert figures["crossing_error"] == pytest.approx(1.0, abs=6e-3)
    figures = loop.measure(columns_of(differential(), common_mode(), feedback_caps=BETA * 1.06))
    assert figures["crossing_error"] == pytest.approx(0.06 / 1.06, abs=3e-3)


def test_feedforward_is_not_counted_as_gain():
    # The plain output over input levels off at Ci/(Ci + CL), and its product with the feedback
    # factor, the return ratio of y_oi as a whole, reads a margin 30 deg short.
    z_ii, z_oi, z_io, z_oo = differential()
    plain = z_oi / z_ii
    assert abs(plain[-1]) == pytest.approx(CI / (CI + CL), rel=1e-2)
    _, plain_margin = loop.phase_margin(F, -plain * z_io / z_oo, "plain")
    figures = loop.measure(columns_of(differential(), common_mode()))
    assert figures["pm_deg"] > 89
    assert plain_margin < figures["pm_deg"] - 30


def test_margins_swap_with_the_loops():
    straight = loop.measure(columns_of(differential(), common_mode()))
    swapped = columns_of(common_mode(), differential())
    figures = loop.measure(swapped)
    assert figures["pm_deg"] == pytest.approx(straight["cm_pm_deg"])
    assert figures["cm_pm_deg"] == pytest.approx(straight["pm_deg"])


def test_positive_feedback_is_an_error():
    # a reversed transconductor would read as a margin near 270 deg
    with pytest.raises(MeasureError, match="differential loop gain .* not positive real"):
        loop.measure(columns_of(differential(gm=-GM), common_mode()))
    z = matrix(F, -GM_CM, GO_CM, C_CMFB, C_CMC, CL_CM, SECOND_CM)
    with pytest.raises(MeasureError, match="common-mode loop gain .* not positive real"):
        loop.measure(columns_of(differential(), z))


def test_ports_swapped_is_an_error():
    z_ii, z_oi, z_io, z_oo = differential()
    with pytest.raises(MeasureError, match="not positive real"):
        loop.measure(columns_of((z_ii, z_io, z_oi, z_oo), common_mode()))


def test_unconnected_input_is_an_error():
    # a probe on a net that does not exist sees nothing of the output
    z_ii, z_oi, z_io, z_oo = differential()
    with pytest.raises(MeasureError, match="dm_go is zero"):
        loop.measure(columns_of((z_ii, 0 * z_oi, 0 * z_io, z_oo), common_mode()))


def test_no_crossing_is_an_error():
    short = F[:100]
    columns = columns_of(differential(f=short), matrix(short, GM_CM, GO_CM, C_CMFB, C_CMC, CL_CM),
                         f=short)
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop.measure(columns)


@pytest.mark.parametrize("value, message", [
    (np.linspace(0.6, 0.7, len(F)), "not one real constant"),
    (np.full(len(F), 1.5), "outside 0 to 1"),
    (np.full(len(F), -0.65), "outside 0 to 1"),
])
def test_bad_feedback_caps(value, message):
    columns = columns_of(differential(), common_mode())
    columns["feedback_caps"] = value
    with pytest.raises(MeasureError, match=message):
        loop.measure(columns)


@pytest.mark.parametrize("name", ["dm_go_im", "cm_oo_re", "feedback_caps"])
def test_missing_column(name):
    columns = columns_of(differential(), common_mode())
    del columns[name]
    with pytest.raises(MeasureError, match=f"no column {name}"):
        loop.measure(columns)


def write_as_ngspice(path, columns):
    """wrdata's layout: a complex vector as two columns under one name."""
    names, data = ["frequency"], [columns["frequency"]]
    for key in columns:
        if key.endswith("_re"):
            name = key[:-3]
            names += [name, name]
            data += [columns[key], columns[name + "_im"]]
    names.append("feedback_caps")
    data.append(columns["feedback_caps"])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(data):
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def test_complex_columns_as_written_by_ngspice(tmp_path):
    columns = columns_of(differential(), common_mode())
    write_as_ngspice(tmp_path / "loop.txt", columns)
    figures = loop.measure(read_wrdata(tmp_path / "loop.txt"))
    assert figures == pytest.approx(loop.measure(columns), rel=1e-6, abs=1e-9)


def test_real_column_is_an_error():
    columns = columns_of(differential(), common_mode())
    columns["dm_gg"] = columns.pop("dm_gg_re")
    del columns["dm_gg_im"]
    with pytest.raises(MeasureError, match="dm_gg is real"):
        loop.measure(columns)


def run_command(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "dsm_measure.loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    write_wrdata(tmp_path / "loop.txt", columns_of(differential(), common_mode()))
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"ugf_mhz", "loop_mhz", "pm_deg", "cm_loop_mhz", "cm_pm_deg",
                            "crossing_ratio", "feedback_low", "crossing_error"}
    assert float(printed["crossing_ratio"]) == pytest.approx(BETA, rel=3e-3)


def test_command_fails_on_missing_file(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "loop.txt: no such file" in result.stderr


def test_command_fails_on_garbled_file(tmp_path):
    write_wrdata(tmp_path / "loop.txt", columns_of(differential(), common_mode()))
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr
    assert result.stdout == ""
