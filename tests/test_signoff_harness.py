"""The sign-off harness must catch a damaged cell: a spacing cut below the rule (Magic,
the kit's KLayout deck, our relaxed deck) and a schematic/layout mismatch (netgen)."""
import gdstk
import pytest

from needs import need_kit_drc, need_magic, need_netgen, need_path
from ug130 import signoff, tools
from ug130.template import LAYERS, ROOT

CELL = "ug130_cml__cmos_inv_1"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
SCH = ROOT / "cells" / "spice" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    need_path(GDS, "make cells")
    need_path(signoff.gds_path(signoff.TAP), "make cells")     # the tap cells of the contexts
    need_magic()
    return tmp_path_factory.mktemp("harness")


def damaged_spacing(work):
    """Copy of the inverter whose input pin pad is widened to 0.10 um from the output bar
    (li.3 needs 0.17, our relaxed li1 0.20)."""
    lib = gdstk.read_gds(str(GDS))
    cell = lib[CELL]
    pin_a = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["li1"]
             and abs(p.bounding_box()[0][0] - 0.635) < 1e-6 and abs(p.bounding_box()[0][1] - 1.49) < 1e-6]
    assert len(pin_a) == 1, "input pin pad of the inverter not found where the generator puts it"
    (x0, y0), (x1, y1) = pin_a[0].bounding_box()
    bar_x0 = 1.115                      # output drain bar left edge (column 1.2 - 0.085)
    cell.add(gdstk.rectangle((x0, y0), (bar_x0 - 0.10, y1), layer=LAYERS["li1"][0],
                             datatype=LAYERS["li1"][1]))
    out = work / f"{CELL}.damaged.gds"
    lib.write_gds(str(out))
    return out


def test_clean_cell_is_clean(work):
    need_kit_drc()
    ctx = signoff.contexts(CELL, work / "clean")
    assert tools.magic_drc(ctx, f"{CELL}__taps", work / "clean")[0] == 0
    assert tools.kit_drc(ctx, f"{CELL}__taps", work / "clean")[0] == 0
    assert tools.relaxed_drc(ctx, f"{CELL}__abut", work / "clean")[0] == 0


def test_spacing_cut_is_caught(work):
    need_kit_drc()
    d = work / "spacing"
    d.mkdir()
    ctx = signoff.contexts(CELL, d, gds=damaged_spacing(work))
    n, det = tools.magic_drc(ctx, f"{CELL}__taps", d)
    assert n > 0 and any("li.3" in k for k in det), det
    n, det = tools.kit_drc(ctx, f"{CELL}__taps", d)
    assert n > 0 and "li.3" in det, det
    n, det = tools.relaxed_drc(ctx, f"{CELL}__abut", d)
    assert n > 0 and "rlx.li1" in det, det


def _lvs(work, name, text):
    need_netgen()
    sch = work / f"{name}.spice"
    sch.write_text(text)
    lay = tools.magic_extract(GDS, CELL, work / name, mode="lvs")
    return tools.netgen_lvs(lay, sch, CELL, work / name)


def test_lvs_clean(work):
    ok, why = _lvs(work, "lvs_clean", SCH.read_text())
    assert ok, why


def test_lvs_catches_wrong_width(work):
    ok, why = _lvs(work, "lvs_w", SCH.read_text().replace("w=0.74", "w=0.84"))
    assert not ok and why == "property errors"


def test_lvs_catches_swapped_nets(work):
    # the NMOS drain on VGND and source on Y: output shorted in the schematic's view
    txt = SCH.read_text().replace("XMN Y A VGND VNB", "XMN Y Y VGND VNB")
    ok, why = _lvs(work, "lvs_swap", txt)
    assert not ok and why == "netlists do not match"


def test_lvs_empty_cell_catches_rail_short(work):
    fill = ROOT / "cells" / "spice" / "ug130_cml__fill_1.spice"
    g = need_path(ROOT / "build" / "gds" / "ug130_cml__fill_1.gds", "make cells")
    need_netgen()
    lay = tools.magic_extract(g, "ug130_cml__fill_1", work / "fill", mode="lvs")
    assert tools.netgen_lvs(lay, fill, "ug130_cml__fill_1", work / "fill")[0]
    bad = work / "fill_bad.spice"
    bad.write_text(fill.read_text().replace("VGND VNB VPB VPWR", "VGND VNB VPB"))
    assert not tools.netgen_lvs(lay, bad, "ug130_cml__fill_1", work / "fill2")[0]


def test_kit_xor_finds_a_kit_cell(tmp_path):
    """The XOR check can fail: a kit cell, mirrored, is found equal to itself."""
    from ug130 import kitxor
    import klayout.db as db
    for g in kitxor.KIT_GDS:            # the hd library of the kit and the sky130hs platform's GDS
        need_path(g, "a kit library the XOR reads")
    src = kitxor.KIT_GDS[1]
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell("sky130_fd_sc_hs__inv_1")
    out = db.Layout()
    out.dbu = ly.dbu
    oc = out.create_cell("sky130_fd_sc_hs__inv_1")
    w = kitxor._boundary(ly, c).width()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ol = out.layer(info)
        for s in c.shapes(li).each():
            oc.shapes(ol).insert(s, db.Trans(db.Trans.M90, w, 0))
    p = tmp_path / "m.gds"
    out.write(str(p))
    hits = kitxor.equal_kit_cells(p, "sky130_fd_sc_hs__inv_1")
    assert any(h.startswith("sky130_fd_sc_hs__inv_1") for h in hits)
