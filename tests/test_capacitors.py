from pathlib import Path

import pytest

from dsm_measure import capacitors
from dsm_measure.waves import MeasureError

CASE = (Path(__file__).parent / "cases" / "capacitors.spice").read_text()


def test_units_area_and_plain_capacitors():
    found = capacitors.between(CASE, "pair", "a", "b", dw_um=0.5)
    assert found.units == 5
    assert found.area_um2 == pytest.approx(4 * 10.5 ** 2 + 10.5 * 5.5)
    assert found.plain_f == pytest.approx(10e-15)
    assert found.farads(2.0) == pytest.approx((4 * 10.5 ** 2 + 10.5 * 5.5) * 2e-15 + 10e-15)


def test_orientation_and_case_do_not_matter():
    assert capacitors.between(CASE, "PAIR", "B", "A").units == 5


def test_other_nets_and_cells_stay_apart():
    assert capacitors.between(CASE, "pair", "a", "c").units == 1
    assert capacitors.between(CASE, "pair", "b", "c").units == 0
    assert capacitors.between(CASE, "other", "a", "b").area_um2 == pytest.approx(400)


def test_everything_on_a_net():
    found = capacitors.on_net(CASE, "pair", "a")
    assert found.units == 6
    assert found.plain_f == pytest.approx(15e-15)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit summer"):
        capacitors.between(CASE, "summer", "a", "b")


def test_garbled_size_fails():
    garbled = CASE.replace("xu1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "xu1 a b sky130_fd_pr__cap_mim_m3_1 w={cs_w} l=10")
    with pytest.raises(MeasureError, match="not a number"):
        capacitors.between(garbled, "pair", "a", "b")


def test_missing_length_fails():
    garbled = CASE.replace("xu1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "xu1 a b sky130_fd_pr__cap_mim_m3_1 w=10")
    with pytest.raises(MeasureError, match="has no l"):
        capacitors.between(garbled, "pair", "a", "b")
