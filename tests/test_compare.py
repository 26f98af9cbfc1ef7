"""reports/cells.md's comparison (sim/char/compare.py): the slew interpolation of a driver-driven
pair never extrapolates, and bad input gives one line and exit 2.  The comparison's ngspice run
itself (about 10 minutes) is `make cells-compare`, not part of the tests."""
import sys
from pathlib import Path

import pytest

from needs import need_path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "extract"))
sys.path.insert(0, str(ROOT / "sim" / "char"))
import compare  # noqa: E402
from ugsim import SimError  # noqa: E402


def test_interp_reads_between_bracketing_points():
    # (measured slew ns, delay ns, energy fJ) of three shaping caps, unsorted
    pts = [(1.4, 0.50, 3.0), (0.8, 0.44, 1.0), (1.2, 0.48, 2.0)]
    d, e, br = compare.interp_slew("c", pts)
    assert br == (0.8, 1.2)
    assert d == pytest.approx(0.44 + 0.5 * 0.04)
    assert e == pytest.approx(1.5)


@pytest.mark.parametrize("pts", [[(0.5, 0.4, 0.0), (0.9, 0.45, 0.0)], [(1.1, 0.4, 0.0), (1.3, 0.45, 0.0)]])
def test_interp_refuses_to_extrapolate(pts):
    with pytest.raises(SimError, match="do not bracket"):
        compare.interp_slew("ug130_cml__x", pts)


def test_missing_kit_gds_is_one_line(tmp_path, monkeypatch, capsys):
    # compare.main checks our Liberty and the hd files before the hs GDS made missing here
    need_path(compare.OUR_LIB, "make lib-liberty")
    for f in compare.KITS["hd"]:
        need_path(f, "the kit's hd library")
    gone = tmp_path / "nothere.gds"
    monkeypatch.setitem(compare.KITS, "hs", (gone, compare.KITS["hs"][1]))
    assert compare.main([str(tmp_path / "cells.md")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and str(gone) in err[0] and "missing" in err[0]
    assert not (tmp_path / "cells.md").exists()


@pytest.mark.parametrize("when,side,want", [
    ("(!B&!CIN)", {"B": 0, "CIN": 0}, True), ("(B&!CIN)", {"B": 0, "CIN": 0}, False),
    ("A1&!S", {"A1": 1, "S": 0}, True), ("(!A&B)", {"B": 1}, None)])
def test_when_selects_the_side_state(when, side, want):
    assert compare._when_holds(when, side) is want


def test_kit_fa_sum_table_is_the_simulated_sense():
    # hd fa_1 has a positive and a negative A -> SUM group; B = CIN = 0 makes SUM follow A
    lib = need_path(compare.KITS["hd"][1], "the kit's hd Liberty at tt")
    pos = compare.arc_tables(lib, "sky130_fd_sc_hd__fa_1", "A", "SUM", {"B": 0, "CIN": 0}, "positive_unate")
    neg = compare.arc_tables(lib, "sky130_fd_sc_hd__fa_1", "A", "SUM", {"B": 1, "CIN": 0}, "negative_unate")
    assert pos["cell_rise"] != neg["cell_rise"]
    with pytest.raises(SimError, match="timing groups"):
        compare.arc_tables(lib, "sky130_fd_sc_hd__fa_1", "A", "SUM", {}, "non_unate")
