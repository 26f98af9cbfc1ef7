"""fscl_buf_1's fan-out-of-one delay, the figure issue 13 reports before and after the extraction
fix, read two ways: from the committed Liberty (sim/char/libcheck.py fo1: load = the cell's own A
capacitance, slew = its own output transition) and from a deck written apart from the
characteriser (tests/cases/fo1_deck.py: the extracted cell driven by and driving a cell like
itself).  Each edge within FO1_REL; a factor of 2 or the old double-counting extraction (its tt
Liberty FO1 16-18 % slow) fails it.  (Rise and fall are 2 % apart here: a swapped table would
pass, which issue 15's cross-checks are for.)"""
import importlib.util
import sys

import pytest

from needs import BUILD, ROOT, need_magic, need_ngspice, need_path
from ug130 import pex

sys.path.insert(0, str(ROOT / "sim" / "char"))
import libcheck  # noqa: E402

spec = importlib.util.spec_from_file_location("fo1_deck", ROOT / "tests" / "cases" / "fo1_deck.py")
fo1_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fo1_deck)

FO1_REL = 0.05          # Liberty FO1 against the direct FO1 simulation, each edge
CELL = "ug130_cml__fscl_buf_1"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fo1_liberty_against_direct_deck(tmp_path, corner):
    need_magic()
    need_ngspice()
    for c in fo1_deck.CELLS:
        need_path(BUILD / "gds" / f"{fo1_deck.P}{c}.gds", "make cells")
    direct = fo1_deck.measure(corner, tmp_path)
    lib = need_path(ROOT / "lib" / f"ug130_cml__{corner}_025C_1v80.lib")
    _, _, rise, fall = libcheck.fo1(lib, CELL, "A", "X")
    assert 0.1 < direct["rise"] < 2 and 0.1 < direct["fall"] < 2, direct
    assert not pex.mismatches(direct, {"rise": rise, "fall": fall}, FO1_REL), (corner, direct, rise, fall)


@pytest.mark.parametrize("f, ok", [(1 + FO1_REL * 0.99, True), (1 - FO1_REL * 0.99, True),
                                   (1 + FO1_REL * 1.01, False), (1 - FO1_REL * 1.01, False)])
def test_fo1_gate_edges(f, ok):
    direct = {"rise": 0.39, "fall": 0.38}
    assert (not pex.mismatches(direct, {"rise": 0.39 * f, "fall": 0.38}, FO1_REL)) == ok
    assert (not pex.mismatches(direct, {"rise": 0.39, "fall": 0.38 * f}, FO1_REL)) == ok
    assert pex.mismatches(direct, {"rise": 0.38 * 2, "fall": 0.39 * 2}, FO1_REL)     # a factor of 2
    assert pex.mismatches(direct, {"rise": 0.39}, FO1_REL)                           # an edge missing
