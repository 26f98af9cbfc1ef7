"""Block sign-off results written by `make block` (mk/block.mk -> flow/block_signoff.py): for every
block, zero Magic drc(full) boxes, zero kit KLayout items, netgen LVS match against OpenROAD's
powered netlist, only our cells, every listed cell placed, no bias pin on a supply and no two
differently named edge straps at one height.  The checks themselves are shown to fail on damaged
input: a Verilog with two outputs swapped (netgen on the block's own extraction), a LEF with a
strap moved onto another strap's height, and a bias pin tied to VGND.

Pinned runs (issue 12): the committed reports/block.md equals, cell by cell, the table written
again from this run's results (counts, utilisation, wire length), and the detailed router of
every block ran with the seed that flow/platform/ug130.mk sets."""
import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

from needs import need_path
from ug130.template import ROOT

BLOCKS = ["allcells", "adder8"]
spec = importlib.util.spec_from_file_location("block_signoff", ROOT / "flow" / "block_signoff.py")
bs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bs)
spec = importlib.util.spec_from_file_location("block_report", ROOT / "flow" / "block_report.py")
br = importlib.util.module_from_spec(spec)
spec.loader.exec_module(br)


def result(block):
    f = need_path(ROOT / "build" / "block" / block / "signoff.json", "make block")
    return json.loads(f.read_text())


@pytest.mark.parametrize("block", BLOCKS)
def test_block_clean(block):
    r = result(block)
    assert r["magic_drc"]["count"] == 0, r["magic_drc"]
    assert r["klayout_drc"]["count"] == 0, r["klayout_drc"]
    assert r["lvs"]["match"] is True, r["lvs"]
    assert r["foreign_cells"] == [] and r["unused_cells"] == []
    assert r["bias_on_supply"] == [] and r["strap_conflicts"] == [] and r["route_drc"] == 0
    # the bias nets are in the block: the straps of every FSCL cell are signal pins
    assert {"VBN", "VBP"} <= set(r["strap_pins"])
    assert r["masters"].get("ug130_cml__fscl_bias_1") == 1


def test_allcells_uses_every_cell():
    cells = {p.name.split(".")[0] for p in (ROOT / "cells" / "spice").glob("*.spice*")}
    placed = set(result("allcells")["masters"])
    assert cells <= placed, sorted(cells - placed)


def test_adder8_cells():
    m = result("adder8")["masters"]
    assert m["ug130_cml__fscl_facarry_1"] == 8 and m["ug130_cml__fscl_fasum_1"] == 8
    assert m["ug130_cml__fscl_in_1"] == 17 and m["ug130_cml__fscl_out_1"] == 9


def test_lvs_catches_swapped_outputs(tmp_path):
    out = ROOT / "build" / "block" / "adder8"
    layout = need_path(out / "extract" / "adder8.lvs.spice", "make block")
    pwr = need_path(out / "adder8.pwr.v", "make block")
    spice = sorted(str(p) for p in (ROOT / "build" / "block" / "spice").glob("*.spice"))
    text = pwr.read_text()
    bad = text.replace(".Y(S[0])", ".Y(TMP)").replace(".Y(S[1])", ".Y(S[0])").replace(".Y(TMP)", ".Y(S[1])")
    assert bad != text
    (tmp_path / "bad.v").write_text(bad)
    ok, why = bs.netgen_block(str(layout), spice, str(tmp_path / "bad.v"), "adder8", tmp_path / "bad")
    assert not ok, why
    (tmp_path / "good.v").write_text(text)
    ok, why = bs.netgen_block(str(layout), spice, str(tmp_path / "good.v"), "adder8", tmp_path / "good")
    assert ok, why


def test_strap_check_catches_moved_strap(tmp_path):
    lef = ROOT / "lib" / "ug130_cml.lef"
    used = {"ug130_cml__fscl_buf_1", "ug130_cml__dsll_inv_1"}
    assert bs.strap_conflicts([lef], used)[0] == []
    # dsll_inv_1's VREF strap moved down onto the FSCL VBP height
    text = lef.read_text()
    m = re.search(r"(MACRO ug130_cml__dsll_inv_1.*?PIN VREF.*?RECT \S+ )2\.500( \S+ )2\.780", text, re.S)
    assert m, "dsll_inv_1 VREF strap not found in the LEF"
    bad = text[:m.start()] + m.group(1) + "2.020" + m.group(2) + "2.300" + text[m.end():]
    (tmp_path / "bad.lef").write_text(bad)
    conflicts = bs.strap_conflicts([tmp_path / "bad.lef"], used)[0]
    assert any("VBP" in c and "VREF" in c for c in conflicts), conflicts


def test_bias_on_supply_is_caught(tmp_path):
    v = tmp_path / "x.v"
    v.write_text("module x ();\n ug130_cml__fscl_buf_1 u1 (.A(a), .VBN(VGND), .VBP(vbp));\n"
                 " ug130_cml__fscl_buf_1 u2 (.A(a), .VBN(vbn), .VBP(vbp));\nendmodule\n")
    assert bs.bias_on_supply(v) == ["u1.VBN=VGND"]


def test_block_drc_catches_narrow_met1(tmp_path):
    """A 0.10 um met1 sliver (met1.1: 0.14) added to adder8's final GDS, in the empty die margin:
    Magic drc(full) and the kit's KLayout deck, as block_signoff.py runs them, both count it."""
    import klayout.db as db
    from ug130 import tools
    gds = need_path(ROOT / "build" / "orfs" / "results" / "sky130hs" / "adder8" / "base" / "6_final.gds",
                    "make block")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("adder8")
    top.shapes(ly.layer(68, 20)).insert(db.DBox(1.0, 1.0, 1.1, 3.0))
    bad = tmp_path / "adder8.gds"
    ly.write(str(bad))
    n_magic, _ = tools.magic_drc(bad, "adder8", tmp_path / "magic")
    n_kl, _ = tools.kit_drc(bad, "adder8", tmp_path / "klayout")
    assert n_magic > 0 and n_kl > 0, (n_magic, n_kl)


def test_block_report_matches_rebuild(tmp_path):
    """reports/block.md (committed; `make block` writes build/block/block.md, never this file) is
    the table this run's results give: every cell equal (counts, utilisation, wire length, vias)."""
    committed = need_path(ROOT / "reports" / "block.md", "committed block report")
    for b in BLOCKS:
        for what, f in br.inputs(b).items():
            need_path(f, f"make block ({b} {what})")
    out = tmp_path / "block.md"
    assert br.main([str(out), *BLOCKS]) == 0
    diff = br.differences(committed.read_text(), out.read_text())
    if diff:
        pytest.fail("reports/block.md differs from this run's results (`make block-report` takes "
                    "them in):\n  " + "\n  ".join(diff), pytrace=False)


def test_block_report_diff_catches_one_cell():
    """The comparison fails on one cell changed by one unit or on a missing row, passes on a copy."""
    text = (ROOT / "reports" / "block.md").read_text()
    cells = br.table(text)
    assert {b for b, _ in cells} == set(BLOCKS)
    assert {c for _, c in cells} == set(br.HEADER[1:]), "reports/block.md: columns are not block_report's"
    assert br.differences(text, text) == []
    wire = cells[("adder8", "routed wire um")]
    rows = [ln for ln in text.splitlines() if ln.startswith("| adder8 |")]
    assert len(rows) == 1
    parts = rows[0].split("|")           # parts[0] is the text before the first "|"
    i = br.HEADER.index("routed wire um") + 1
    assert parts[i].strip() == wire
    parts[i] = f" {int(wire) + 1} "
    bumped = "|".join(parts)
    assert br.differences(text, text.replace(rows[0], bumped)) == [
        f"adder8 / routed wire um: committed '{wire}', rebuilt '{int(wire) + 1}'"]
    assert len(br.differences(text, text.replace(rows[0] + "\n", ""))) == len(br.HEADER) - 1


@pytest.mark.parametrize("block", BLOCKS)
def test_route_seed_reached_router(block):
    """The detailed router of this run was given flow/platform/ug130.mk's OR_SEED."""
    m = re.search(r"^export OR_SEED = (\d+)$", (ROOT / "flow" / "platform" / "ug130.mk").read_text(), re.M)
    assert m, "flow/platform/ug130.mk: no `export OR_SEED = N`"
    log = need_path(ROOT / "build" / "orfs" / "logs" / "sky130hs" / block / "base" / "5_2_route.log",
                    "make block")
    cmd = [ln for ln in log.read_text().splitlines() if ln.startswith("detailed_route ")]
    assert cmd and all(f" -or_seed {m.group(1)} " in ln + " " for ln in cmd), cmd
