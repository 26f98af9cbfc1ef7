"""The committed LEF files equal the ones regenerated from the layout."""
import difflib

from needs import need_glob
from ug130 import lefgen
from ug130.template import ROOT

LIB = ROOT / "lib"


def test_tech_lef_matches():
    assert (LIB / "ug130_cml_tech.lef").read_text() == lefgen.tech_lef()


def test_cell_lef_matches(tmp_path):
    gds = need_glob(ROOT / "build" / "gds", "ug130_cml__*.gds", "make cells")
    cells = sorted(p.name.split(".")[0] for p in (ROOT / "cells" / "spice").glob("*.spice*"))
    assert [g.stem for g in gds] == cells, "build/gds does not hold exactly the library's cells"
    out = tmp_path / "lib.lef"
    lefgen.main([str(out)] + [str(g) for g in gds])
    new, old = out.read_text(), (LIB / "ug130_cml.lef").read_text()
    assert new == old, "lib/ug130_cml.lef differs from the layout:\n" + "".join(
        list(difflib.unified_diff(old.splitlines(True), new.splitlines(True)))[:40])
