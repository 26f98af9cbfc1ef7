"""lclayout with our technology file (tech/lclayout_tech.py): the CMOS inverter it lays out
keeps our relaxed rules (tech/ug130_relaxed.drc) and matches its hand-written schematic in
Magic + netgen LVS; a schematic with a wrong device width is rejected by the same LVS."""
import subprocess
import sys
from pathlib import Path

import pytest

from needs import need_magic, need_netgen, need_path, need_tool
from ug130 import lclayout_run, tools
from ug130.template import ROOT

CASES = ROOT / "tests" / "cases" / "lclayout"
NETLIST = CASES / "cells.sp"
CELL = "ug130_cml__lc_inv_1"


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    need_path(lclayout_run.LC_PY, "the lclayout venv: make build/lclayout-venv/.stamp")
    out = tmp_path_factory.mktemp("lclayout")
    r = subprocess.run([sys.executable, "-m", "ug130.lclayout_run", str(NETLIST), CELL, str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"lclayout_run failed: {r.stderr.strip()}"
    gds = out / f"{CELL}.gds"
    assert gds.exists() and (out / f"{CELL}.lef").exists()
    return out, gds


def test_relaxed_deck_clean(inv):
    need_tool("klayout")
    out, gds = inv
    n, detail = tools.relaxed_drc(gds, CELL, out / "relaxed")
    assert n == 0, f"relaxed deck: {detail}"


def test_relaxed_deck_catches_cut(inv):
    """A li1 bar 0.18 from the input pad (kit li.3 0.17 passes, our relaxed 0.20 does not)."""
    import klayout.db as kdb
    need_tool("klayout")
    out, gds = inv
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    li1 = ly.layer(67, 20)
    label = [s.text for s in top.shapes(ly.layer(67, 5)).each() if s.is_text() and s.text.string == "A"]
    assert len(label) == 1
    p = label[0].trans.disp
    pad = [q for q in kdb.Region(top.shapes(li1)).merged().each() if q.bbox().contains(kdb.Point(p.x, p.y))]
    assert len(pad) == 1
    b = pad[0].bbox()
    gap = round(0.18 / ly.dbu)
    top.shapes(li1).insert(kdb.Box(b.right + gap, b.bottom, b.right + gap + round(0.17 / ly.dbu), b.top))
    bad = out / "cut.gds"
    ly.write(str(bad))
    n, detail = tools.relaxed_drc(bad, CELL, out / "relaxed_cut")
    assert detail.get("rlx.li1", 0) >= 1, f"relaxed deck missed a 0.18 li1 gap: {detail}"


def test_lvs_matches_schematic(inv):
    need_magic()
    need_netgen()
    out, gds = inv
    lay = tools.magic_extract(gds, CELL, out / "lvs")
    ok, why = tools.netgen_lvs(lay, CASES / f"{CELL}.spice", CELL, out / "lvs")
    assert ok, f"LVS: {why}"


def test_lvs_rejects_wrong_schematic(inv):
    need_magic()
    need_netgen()
    out, gds = inv
    lay = tools.magic_extract(gds, CELL, out / "lvs_bad")
    bad = out / "wrong.spice"
    bad.write_text((CASES / f"{CELL}.spice").read_text().replace("w=0.42", "w=0.84"))
    ok, why = tools.netgen_lvs(lay, bad, CELL, out / "lvs_bad")
    assert not ok, "LVS accepted a schematic with a doubled nfet width"


def test_layout_follows_template(inv):
    """Cell height and rails as tech/template.toml says: the tech file and the driver read it."""
    import klayout.db as kdb
    from ug130.template import T
    out, gds = inv
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    bnd = kdb.Region(top.begin_shapes_rec(ly.layer(235, 4))).bbox()
    assert round(bnd.height() * ly.dbu, 4) == T["cell"]["height"]
    assert round(bnd.width() * ly.dbu / T["cell"]["site_width"], 6) % 1 == 0
    met1 = kdb.Region(top.begin_shapes_rec(ly.layer(68, 20))).merged()
    w = round(T["rails"]["met1_width"] / ly.dbu)
    rail = kdb.Region(kdb.Box(0, -w // 2, bnd.width(), w // 2))
    assert (rail - met1).is_empty(), "VGND met1 rail narrower than [rails] met1_width"
    mcon = kdb.Region(top.begin_shapes_rec(ly.layer(67, 44)))
    assert mcon.interacting(rail).count() >= bnd.width() * ly.dbu // T["rails"]["mcon_pitch"]


def test_bad_netlist_one_line_error(tmp_path):
    r = subprocess.run([sys.executable, "-m", "ug130.lclayout_run", str(NETLIST), "no_such_cell",
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and str(NETLIST) in lines[0] and "no_such_cell" in lines[0]
