"""fscl_buf_1's fan-out-of-one delay, the figure issue 13 reports before and after the extraction
fix, read two ways: from the committed Liberty (sim/char/libcheck.py fo1: load = the cell's own A
capacitance, slew = its own output transition) and from a deck written apart from the
characteriser (tests/cases/fo1_deck.py: the extracted cell driven by and driving a cell like
itself).  Each edge within FO1_REL; a factor of 2, a swapped table (rise 2 % above fall here, so
not that) or the old double-counting extraction (Liberty FO1 +17 %) fails it."""
import importlib.util
import sys

import pytest

from needs import BUILD, ROOT, need_magic, need_ngspice, need_path
from ug130 import pex, tools

sys.path.insert(0, str(ROOT / "sim" / "char"))
import libcheck  # noqa: E402

spec = importlib.util.spec_from_file_location("fo1_deck", ROOT / "tests" / "cases" / "fo1_deck.py")
fo1_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fo1_deck)

FO1_REL = 0.05          # Liberty FO1 against the direct FO1 simulation, each edge
CELL = "ug130_cml__fscl_buf_1"


def disagree(direct, liberty):
    """The edges whose Liberty FO1 delay leaves the direct one by more than FO1_REL."""
    return [(k, r, g) for k, r, g in pex.mismatches(direct, liberty, FO1_REL)]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fo1_liberty_against_direct_deck(tmp_path, corner):
    need_magic()
    need_ngspice()
    nets = {}
    for c in fo1_deck.CELLS:
        gds = need_path(BUILD / "gds" / f"{fo1_deck.P}{c}.gds", "make cells")
        nets[c] = tools.magic_extract(gds, fo1_deck.P + c, tmp_path / c, mode="rc")
    text = fo1_deck.deck(nets, tools.model_lib(corner), corner)
    rc, vals = tools.ngspice_values(text, tmp_path, f"fo1_{corner}")
    assert rc == 0 and {"drise", "dfall"} <= set(vals), (rc, (tmp_path / f"fo1_{corner}.log").read_text()[-2000:])
    lib = need_path(ROOT / "lib" / f"ug130_cml__{corner}_025C_1v80.lib")
    _, _, rise, fall = libcheck.fo1(lib, CELL, "A", "X")
    direct = {"rise": vals["drise"] * 1e9, "fall": vals["dfall"] * 1e9}
    assert 0.1 < direct["rise"] < 2 and 0.1 < direct["fall"] < 2, direct
    assert not disagree(direct, {"rise": rise, "fall": fall}), (corner, direct, rise, fall)


@pytest.mark.parametrize("f, ok", [(1 + FO1_REL * 0.99, True), (1 - FO1_REL * 0.99, True),
                                   (1 + FO1_REL * 1.01, False), (1 - FO1_REL * 1.01, False)])
def test_fo1_gate_edges(f, ok):
    direct = {"rise": 0.39, "fall": 0.38}
    assert (not disagree(direct, {"rise": 0.39 * f, "fall": 0.38})) == ok
    assert (not disagree(direct, {"rise": 0.39, "fall": 0.38 * f})) == ok
    assert disagree(direct, {"rise": 0.38 * 2, "fall": 0.39 * 2})        # a factor of 2
    assert disagree(direct, {"rise": 0.39})                              # an edge missing
