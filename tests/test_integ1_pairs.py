from pathlib import Path

import pytest

from dsm_measure import symmetry
from dsm_measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "integ1_merged.spice"
CASES = ROOT / "tests" / "cases"

# Figures of the drawn first integrator that can't be brought within the tolerance, each with its
# reason: {(pair, quantity): reason}, for example {("OUTP/OUTN", "VCM"): "..."}.
KNOWN_MISSES = {}

# the reduced halves of the small cases
CASE_PAIRS = (("gp", "gn"), ("OUTP", "OUTN"), ("FOLDP", "FOLDN"))
CASE_P = ("gn", "OUTP", "FOLDP")
CASE_N = ("gp", "OUTN", "FOLDN")


def case_rows(name, text=None):
    text = (CASES / name).read_text() if text is None else text
    return symmetry.figures(symmetry.Wiring(text), CASE_PAIRS, CASE_P, CASE_N)


def figure(rows, pair, quantity):
    found = [row for row in rows if row.key == (pair, quantity)]
    assert len(found) == 1, f"{pair} {quantity}: {len(found)} rows"
    return found[0]


def test_integ1_extraction_pairs(capsys):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; it comes from make extracted")
    rows = symmetry.figures(symmetry.Wiring(EXTRACTED.read_text()))
    with capsys.disabled():
        print(f"\n{EXTRACTED.relative_to(ROOT)}\n{symmetry.table(rows, KNOWN_MISSES)}")
    unlisted, listed, stale = symmetry.check(rows, KNOWN_MISSES)
    assert not unlisted, "\n".join(f"{row.pair} to {row.quantity}: {row.first_f * 1e15:.2f} against "
                                   f"{row.second_f * 1e15:.2f} fF" for row in unlisted)
    assert not stale, f"listed as misses but within the tolerance: {stale}"


def test_sums_of_the_mirrored_case():
    rows = case_rows("pairs_mirrored.spice")
    outputs = figure(rows, "OUTP/OUTN", "other half")
    assert outputs.first_f == pytest.approx(5e-15)
    assert outputs.second_f == pytest.approx(5.2e-15)
    assert figure(rows, "gp/gn", "other half").first_f == pytest.approx(7e-15)
    assert figure(rows, "gp/gn", "VSS").second_f == pytest.approx(50e-15)
    # the references swap with the halves, and nets differing only in case are one net
    assert figure(rows, "gp/gn", "VREFN/VREFP").first_f == pytest.approx(4.1e-15)
    assert figure(rows, "OUTP/OUTN", "CK").second_f == pytest.approx(1.1e-15)
    # the fold nodes are found under the amplifier's instance name
    assert figure(rows, "FOLDP/FOLDN", "other half").first_f == pytest.approx(0.5e-15)
    assert symmetry.check(rows, {}) == ([], [], [])


def test_lopsided_case_is_reported():
    rows = case_rows("pairs_lopsided.spice")
    unlisted, listed, stale = symmetry.check(rows, {})
    assert {row.key for row in unlisted} == {("OUTP/OUTN", "CK"), ("gp/gn", "VREFP/VREFN"),
                                             ("gp/gn", "VREFN/VREFP")}
    assert "MISS" in symmetry.table(rows)


def test_listed_miss_passes_and_stale_entry_is_reported():
    known = {("OUTP/OUTN", "CK"): "clock trunk beside OUTP", ("gp/gn", "VREFP/VREFN"): "reference",
             ("gp/gn", "VREFN/VREFP"): "reference"}
    rows = case_rows("pairs_lopsided.spice")
    unlisted, listed, stale = symmetry.check(rows, known)
    assert not unlisted and len(listed) == 3 and not stale
    assert "known miss: clock trunk beside OUTP" in symmetry.table(rows, known)
    unlisted, listed, stale = symmetry.check(case_rows("pairs_mirrored.spice"), known)
    assert stale == sorted(known)


@pytest.mark.parametrize("first, second, matched", [
    (10e-15, 11.9e-15, True),     # 2 fF floor
    (30e-15, 33e-15, True),       # 10 % of the larger
    (20e-15, 22.5e-15, False),
    (100e-15, 112e-15, False),
])
def test_tolerance(first, second, matched):
    assert symmetry.within(first, second) is matched
    assert symmetry.within(second, first) is matched


def test_garbled_value_fails():
    text = (CASES / "pairs_mirrored.spice").read_text().replace("Cw0 OUTP VSS 100f", "Cw0 OUTP VSS {cpar}")
    with pytest.raises(MeasureError, match="not a number"):
        case_rows("", text)


def test_short_capacitor_line_fails():
    text = (CASES / "pairs_mirrored.spice").read_text().replace("Cw0 OUTP VSS 100f", "Cw0 OUTP VSS")
    with pytest.raises(MeasureError, match="can't read the capacitor"):
        case_rows("", text)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no net named C2P"):
        symmetry.figures(symmetry.Wiring((CASES / "pairs_mirrored.spice").read_text()), (("C2P", "C2N"),),
                         CASE_P, CASE_N)


def test_ambiguous_net_fails():
    text = (CASES / "pairs_mirrored.spice").read_text().replace("Cw15 xota_foldp", "Cw15 xsum_foldp")
    with pytest.raises(MeasureError, match="2 nets"):
        case_rows("", text)


def test_netlist_without_capacitors_or_cell_fails():
    with pytest.raises(MeasureError, match="no wiring capacitors"):
        symmetry.Wiring(".subckt integ1 a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends integ1\n")
    with pytest.raises(MeasureError, match="no subcircuit integ1"):
        symmetry.Wiring("* nothing\n")
