import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from dsm_measure import loop
from dsm_measure.waves import MeasureError, read_wrdata, write_wrdata

F = np.logspace(2, 9, 7 * 40 + 1)
GAIN = 1000.0
POLE = 30e3
SECOND = 60e6
BETA = 0.65


def ota(f):
    return GAIN / ((1 + 1j * f / POLE) * (1 + 1j * f / SECOND))


def cm_loop(f):
    # three poles put the phase past -180 deg before the crossing
    return 2000.0 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 3e5) * (1 + 1j * f / 6e5))


def exact_crossing(h):
    return brentq(lambda f: abs(h(f)) - 1, F[0], F[-1], xtol=1e-3)


def columns_of(a, tdm, tcm):
    return {"frequency": F, "a_re": a.real, "a_im": a.imag, "tdm_re": tdm.real, "tdm_im": tdm.imag,
            "tcm_re": tcm.real, "tcm_im": tcm.imag}


def test_crossings_and_margins(tmp_path):
    write_wrdata(tmp_path / "loop.txt", columns_of(ota(F), BETA * ota(F), cm_loop(F)))
    figures = loop.measure(read_wrdata(tmp_path / "loop.txt"))

    ugf = exact_crossing(ota)
    crossing = exact_crossing(lambda f: BETA * ota(f))
    pm = 180 - np.degrees(np.arctan(crossing / POLE) + np.arctan(crossing / SECOND))
    cm_crossing = exact_crossing(cm_loop)
    cm_pm = 180 - np.degrees(np.arctan(cm_crossing / 1e4) + np.arctan(cm_crossing / 3e5)
                             + np.arctan(cm_crossing / 6e5))

    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert figures["loop_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert cm_pm < 0
    assert figures["cm_pm_deg"] == pytest.approx(cm_pm, abs=0.2)
    assert figures["crossing_ratio"] == pytest.approx(crossing / ugf, rel=3e-3)
    assert figures["feedback_low"] == pytest.approx(BETA, rel=1e-9)


def test_margins_swap_with_the_loops():
    figures = loop.measure(columns_of(ota(F), cm_loop(F), BETA * ota(F)))
    straight = loop.measure(columns_of(ota(F), BETA * ota(F), cm_loop(F)))
    assert figures["pm_deg"] == pytest.approx(straight["cm_pm_deg"])
    assert figures["cm_pm_deg"] == pytest.approx(straight["pm_deg"])


def test_inverted_loop_is_an_error():
    # a positive-feedback loop starts at 180 deg and would read as a 250 deg margin
    with pytest.raises(MeasureError, match="tdm .* not positive real"):
        loop.measure(columns_of(ota(F), -BETA * ota(F), cm_loop(F)))
    with pytest.raises(MeasureError, match="tcm .* not positive real"):
        loop.measure(columns_of(ota(F), BETA * ota(F), -cm_loop(F)))


def test_complex_columns_as_written_by_ngspice():
    columns = {"frequency": F, "a": ota(F), "tdm": BETA * ota(F), "tcm": cm_loop(F)}
    assert loop.measure(columns)["feedback_low"] == pytest.approx(BETA)


def test_no_crossing_is_an_error():
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop.measure(columns_of(ota(F), 1e-4 * ota(F), cm_loop(F)))
    with pytest.raises(MeasureError, match="\\|a\\| never falls"):
        loop.measure(columns_of(ota(F[:100]), ota(F[:100]), ota(F[:100])) | {"frequency": F[:100]})


def test_missing_column():
    columns = columns_of(ota(F), BETA * ota(F), cm_loop(F))
    del columns["tcm_im"]
    with pytest.raises(MeasureError, match="no column tcm_im"):
        loop.measure(columns)


def test_command_fails_on_missing_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run([sys.executable, "-m", "dsm_measure.loop"], cwd=root, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "loop.txt: no such file" in result.stderr
