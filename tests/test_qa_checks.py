"""QA kit checks: for each check a clean sky130_fd_sc_hd cell and a copy damaged by this script in
tmp_path. Kit files are read in place from $PDK_ROOT; nothing damaged is committed."""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from needs import HD_GDS, HD_LEF, HD_TLEF, HS_PLATFORM, need_path
from ulna_gauge.cli import main

CASES = Path(__file__).parent / "cases/qa"
P = "sky130_fd_sc_hd__"
TAP = P + "tapvpwrvgnd_1"


@pytest.fixture(scope="module", autouse=True)
def hd_kit():
    """every test here reads sky130_fd_sc_hd in place from the kit"""
    need_path(HD_GDS, "the kit's hd GDS")
    need_path(HD_LEF, "the kit's hd LEF")
    need_path(HD_TLEF, "the kit's hd tech LEF")


@pytest.fixture(scope="module")
def hd_lef_text():
    return HD_LEF.read_text()


def macro_text(lef_text, name):
    m = re.search(rf"^MACRO {re.escape(name)}\n.*?^END {re.escape(name)}\n", lef_text, re.S | re.M)
    return m.group(0)


class Lib:
    """a small library in tmp_path: copies of hd cells (GDS + LEF text), open for damage"""

    def __init__(self, tmp, lef_text, cells):
        self.tmp = Path(tmp)
        src = db.Layout()
        src.read(str(HD_GDS))
        self.ly = db.Layout()
        self.ly.dbu = src.dbu
        for c in cells:
            dst = self.ly.create_cell(c)
            dst.copy_tree(src.cell(c))
        self.lef = {c: macro_text(lef_text, c) for c in cells}

    def shapes(self, cell, layer):
        c = self.ly.cell(cell)
        return c.shapes(self.ly.layer(*layer))

    def boxes(self, cell, layer):
        return [s for s in self.shapes(cell, layer).each() if s.is_box()]

    def run(self, *extra, tech=str(HD_TLEF)):
        gds = self.tmp / "lib.gds"
        lef = self.tmp / "lib.lef"
        self.ly.write(str(gds))
        lef.write_text("VERSION 5.7 ;\n" + "".join(self.lef.values()) + "END LIBRARY\n")
        js = self.tmp / "f.json"
        rc = main(["check", "--gds", str(gds), "--lef", str(lef), "--tech", tech,
                   "--out", str(self.tmp / "out"), "--json", str(js), "-j", "1", *extra])
        return rc, json.loads(js.read_text())


def rules(findings, cell, prefix):
    return [f for f in findings if f["cell"] == cell and f["rule"].startswith(prefix)]


NAND = P + "nand2_1"


@pytest.fixture
def lib(tmp_path, hd_lef_text):
    return Lib(tmp_path, hd_lef_text, [NAND, TAP])


# ---------------------------------------------------------------- grid
def test_grid_clean(lib):
    rc, fs = lib.run()
    assert not rules(fs, NAND, "grid.")


def test_grid_well_edge_off_grid(lib):
    (nw,) = lib.boxes(NAND, (64, 20))
    b = nw.box
    nw.box = db.Box(b.left, b.bottom + 2, b.right, b.top)      # nwell bottom edge 2 nm off the 5 nm grid
    rc, fs = lib.run()
    hits = rules(fs, NAND, "grid.vertex")
    assert hits and hits[0]["layer"] == "nwell" and rc == 1


def test_grid_pin_off_track(lib):
    rc, fs = lib.run(tech=str(CASES / "hd_pin_grid.toml"))
    assert not rules(fs, NAND, "grid.pin_off_grid")
    # push pin A 0.12 um left in LEF and layout: its landing no longer sits on a grid point
    lib.lef[NAND] = lib.lef[NAND].replace("RECT 0.940 1.075 1.275 1.325 ;", "RECT 0.820 1.075 1.155 1.325 ;")
    for s in lib.boxes(NAND, (67, 20)):
        if s.box == db.Box(940, 1075, 1275, 1325):
            s.box = db.Box(820, 1075, 1155, 1325)
    rc, fs = lib.run(tech=str(CASES / "hd_pin_grid.toml"))
    hits = rules(fs, NAND, "grid.pin_off_grid")
    assert len(hits) == 1 and "pin A" in hits[0]["message"]


# ---------------------------------------------------------------- lef_vs_layout
def test_lef_clean(lib):
    rc, fs = lib.run()
    assert not [f for f in fs if f["cell"] == NAND and f["check"] == "lef_vs_layout"]


def test_lef_pin_moved_off_shape(lib):
    lib.lef[NAND] = lib.lef[NAND].replace("RECT 0.940 1.075 1.275 1.325 ;", "RECT 0.940 1.375 1.275 1.625 ;")
    rc, fs = lib.run()
    hits = rules(fs, NAND, "lef.pin_not_covered")
    assert hits and "pin A" in hits[0]["message"]
    assert rules(fs, NAND, "lef.label_outside_pin")


def test_lef_size_and_obs(lib):
    lib.lef[NAND] = lib.lef[NAND].replace("SIZE 1.380 BY 2.720", "SIZE 1.840 BY 2.720")
    lib.lef[NAND] = lib.lef[NAND].replace("        RECT 0.085 0.085 0.395 0.885 ;\n", "")
    rc, fs = lib.run()
    assert rules(fs, NAND, "lef.size")
    hits = rules(fs, NAND, "lef.obs_missing")
    assert hits and hits[0]["layer"] == "li1"


# ---------------------------------------------------------------- contacts
def test_contacts_clean(lib):
    rc, fs = lib.run()
    assert not [f for f in fs if f["cell"] == NAND and f["check"] == "contacts"]


def test_contacts_one_of_pair_deleted(lib):
    sh = lib.shapes(NAND, (66, 44))
    for s in list(sh.each()):
        if s.box == db.Box(195, 635, 365, 805):      # second licon1 of the NMOS source pair
            sh.erase(s)
    rc, fs = lib.run()
    hits = rules(fs, NAND, "contacts.single_cut")
    assert len(hits) == 1 and hits[0]["layer"] == "licon1"
    assert "(0.280, 0.720)" in hits[0]["message"]        # the deleted licon's place is found again


def test_contacts_only_contact_removed(lib):
    sh = lib.shapes(NAND, (66, 44))
    for s in list(sh.each()):
        if s.box == db.Box(180, 1075, 350, 1245):    # the only poly licon of input B
            sh.erase(s)
    rc, fs = lib.run()
    assert rules(fs, NAND, "contacts.floating_gate")


# ---------------------------------------------------------------- pin_access
def test_pin_access_clean(lib):
    rc, fs = lib.run()
    assert not rules(fs, NAND, "pin_access.none")


def test_pin_access_blocked_by_obs(lib):
    # a met1 obstruction over pin A blocks every via pad
    lib.lef[NAND] = lib.lef[NAND].replace("  OBS\n", "  OBS\n      LAYER met1 ;\n        RECT 0.800 0.900 1.380 1.500 ;\n")
    rc, fs = lib.run()
    hits = rules(fs, NAND, "pin_access.none")
    assert len(hits) == 1 and "pin A" in hits[0]["message"]


# ---------------------------------------------------------------- abutment
def test_abutment_clean(lib):
    rc, fs = lib.run()
    assert not [f for f in fs if f["cell"] == NAND and f["check"] == "abutment"]


def test_abutment_spacing_cut_below_rule(lib):
    # poly 0.01 um inside the right edge: 0.115 um from the neighbour's poly (poly.2 = 0.21)
    lib.shapes(NAND, (66, 20)).insert(db.Box(1220, 1500, 1370, 1800))
    rc, fs = lib.run()
    hits = rules(fs, NAND, "abutment.space:poly.2")
    assert hits and hits[0]["layer"] == "poly"


def test_abutment_rail_cut(lib):
    sh = lib.shapes(NAND, (68, 20))
    for s in list(sh.each()):
        if s.is_path() and s.path.bbox().top > 2000:
            sh.erase(s)
    sh.insert(db.Box(0, 2480, 1200, 2960))           # VPWR met1 stops 0.18 um short of the right edge
    lib.lef[NAND] = lib.lef[NAND].replace("RECT 0.000 2.480 1.380 2.960 ;", "RECT 0.000 2.480 1.200 2.960 ;")
    rc, fs = lib.run()
    hits = rules(fs, NAND, "abutment.rail_join")
    assert hits and "VPWR" in hits[0]["message"]



def test_abutment_neighbour_clean_pair(lib):
    # nand2_1 beside the tap cell (both orders, each mirrored): no neighbour finding on either
    rc, fs = lib.run("--checks", "abutment")
    assert not [f for f in fs if f["rule"].startswith("abutment.neighbour")]


def test_abutment_neighbour_damaged_tap(tmp_path, hd_lef_text):
    # a copy of the tap cell whose tap diffusion is moved to 0.10 um from its left edge; nand2_1's
    # diffusion is 0.135 um inside its right edge: 0.235 um across the abutment (difftap.3 = 0.27)
    bad = TAP + "_dmg"
    lib = Lib(tmp_path, hd_lef_text, [NAND, TAP])
    c = lib.ly.create_cell(bad)
    c.copy_tree(lib.ly.cell(TAP))
    sh = c.shapes(lib.ly.layer(65, 44))
    for s in list(sh.each()):
        b = s.box
        sh.replace(s, db.Box(100, b.bottom, 100 + b.width(), b.top))
    lib.lef[bad] = lib.lef[TAP].replace(TAP, bad)
    rc, fs = lib.run("--checks", "abutment")
    hits = [f for f in rules(fs, NAND, "abutment.neighbour.space:difftap.3") if bad in f["message"]]
    assert hits, [f["message"] for f in fs if f["cell"] == NAND]
    assert NAND in hits[0]["message"] and f"{NAND} | {bad}" in hits[0]["message"]
    assert abs(hits[0]["x"] - 1.38) < 0.2                  # at nand2_1's right edge
    assert rc == 1
    # the clean tap cell stays clean against nand2_1
    assert not [f for f in fs if f["rule"].startswith("abutment.neighbour") and TAP + " " in f["message"] + " "
                and bad not in f["message"]]
    # and the damaged tap's own record names nand2_1
    assert [f for f in rules(fs, bad, "abutment.neighbour.space:difftap.3") if NAND in f["message"]]


# ---------------------------------------------------------------- wells
def test_wells_clean(lib):
    rc, fs = lib.run()
    assert not [f for f in fs if f["cell"] == NAND and f["check"] == "wells"]


def test_wells_nwell_pulled_in(lib):
    (nw,) = lib.boxes(NAND, (64, 20))
    b = nw.box
    nw.box = db.Box(b.left, b.bottom, 1000, b.top)  # nwell no longer reaches the right edge
    rc, fs = lib.run()
    assert rules(fs, NAND, "wells.continuity:nwell")


def test_wells_tap_reach(lib):
    rc, fs = lib.run()
    assert not rules(fs, NAND, "wells.tap_reach")
    rc, fs = lib.run("--tap-pitch", "40")              # taps 40 um apart: the middle is 20 um from one
    assert rules(fs, NAND, "wells.tap_reach")


# ---------------------------------------------------------------- relaxed
def test_relaxed_poly(lib):
    tech = str(CASES / "relaxed_poly.toml")
    near = lambda fs: [f for f in rules(fs, NAND, "relaxed.poly_space") if 0.5 < f["x"] < 0.9]
    rc, fs = lib.run(tech=tech)
    assert not near(fs)          # (the clean cell's only relaxed finding is at its right abutment)
    lib.shapes(NAND, (66, 20)).insert(db.Box(565, 1500, 605, 2000))   # 0.23 um to the other gate
    rc, fs = lib.run(tech=tech)
    hits = near(fs)
    assert hits and all(f["severity"] == "relaxed" for f in hits) and "0.230" in hits[0]["message"]
    assert not rules(fs, NAND, "abutment.space:poly.2")


# ---------------------------------------------------------------- bad input and exit codes
def test_clean_exit_code(lib):
    rc, fs = lib.run("--checks", "grid,contacts,lef_vs_layout,abutment,wells")
    assert rc == 0 and not [f for f in fs if f["severity"] == "hard"]


def test_bad_inputs(lib, tmp_path, capsys):
    lib.lef["ghost"] = macro_text(HD_LEF.read_text(), P + "inv_1").replace(P + "inv_1", "ghost_cell")
    rc, fs = lib.run()
    err = capsys.readouterr().err
    assert rc == 2 and "ghost_cell is in LEF" in err
    assert rc == 2 and any(f["rule"] == "input.error" for f in fs)
    assert (tmp_path / "out/findings.csv").exists()
    # missing GDS
    rc = main(["check", "--gds", str(tmp_path / "nope.gds"), "--lef", str(tmp_path / "lib.lef"),
               "--out", str(tmp_path / "o2")])
    assert rc == 2 and "nope.gds: GDS file does not exist" in capsys.readouterr().err
    # unparsable LEF
    bad = tmp_path / "bad.lef"
    bad.write_text("MACRO x\n  SIZE 1 BY ;\n")
    rc = main(["check", "--gds", str(tmp_path / "lib.gds"), "--lef", str(bad), "--out", str(tmp_path / "o3")])
    assert rc == 2 and "bad.lef" in capsys.readouterr().err
    # Liberty without the cell
    lb = tmp_path / "x.lib"
    lb.write_text('library (x) {\n cell (other) {\n area : 1;\n }\n}\n')
    rc = main(["check", "--gds", str(tmp_path / "lib.gds"), "--lef", str(tmp_path / "lib.lef"),
               "--lib", str(lb), "--out", str(tmp_path / "o4")])
    assert rc == 2 and f"Liberty has no cell {NAND}" in capsys.readouterr().err


# ---------------------------------------------------------------- issue 6: flipped row with other cells
def _tap_copy(lib, name):
    c = lib.ly.create_cell(name)
    c.copy_tree(lib.ly.cell(TAP))
    lib.lef[name] = lib.lef[TAP].replace(TAP, name)
    return c


def test_flip_row_clean(lib):
    # nand2_1 and the tap cell in flipped rows above and below each other, every site offset
    rc, fs = lib.run("--checks", "abutment")
    assert not [f for f in fs if f["rule"].startswith("abutment.flip")]


def test_flip_row_poly_across_rail(tmp_path, hd_lef_text):
    # a copy of the tap cell with a poly stub 0.02 um below its top edge: nand2_1's poly ends 0.105 um
    # below its top edge, so in the flipped row above (sharing VPWR) they are 0.125 um apart (poly.2 0.21)
    bad = TAP + "_polytop"
    lib = Lib(tmp_path, hd_lef_text, [NAND, TAP])
    c = _tap_copy(lib, bad)
    c.shapes(lib.ly.layer(66, 20)).insert(db.Box(150, 2630, 310, 2700))
    rc, fs = lib.run("--checks", "abutment")
    hits = [f for f in rules(fs, NAND, "abutment.flip.space:poly.2") if bad in f["message"]]
    assert hits and "flipped row above" in hits[0]["message"], [f["message"] for f in fs if f["cell"] == NAND]
    assert 2.5 < hits[0]["y"] < 2.95 and hits[0]["layer"] == "poly"
    assert rc == 1
    # the damaged cell's own record names nand2_1; the clean tap is not blamed
    assert [f for f in rules(fs, bad, "abutment.flip.space:poly.2") if NAND in f["message"]]
    assert not [f for f in fs if f["rule"].startswith("abutment.flip") and f["cell"] == TAP]


def test_flip_row_li1_short_across_rail(tmp_path, hd_lef_text):
    # a li1 stub of a tap copy 0.10-0.15 um below its bottom edge: in the flipped row below (sharing
    # VGND) it lies 0.015 um from nand2_1's li1 rail (li.3 0.17)
    bad = TAP + "_li1bot"
    lib = Lib(tmp_path, hd_lef_text, [NAND, TAP])
    c = _tap_copy(lib, bad)
    c.shapes(lib.ly.layer(67, 20)).insert(db.Box(150, -150, 310, -100))
    rc, fs = lib.run("--checks", "abutment")
    assert [f for f in fs if f["cell"] == NAND and f["rule"].startswith("abutment.flip.")
            and "flipped row below" in f["message"] and bad in f["message"]]


# ---------------------------------------------------------------- issue 6: wells per neighbour pair
def _nand_copy(lib, name):
    c = lib.ly.create_cell(name)
    c.copy_tree(lib.ly.cell(NAND))
    lib.lef[name] = lib.lef[NAND].replace(NAND, name)
    return c


def test_wells_pair_clean(lib):
    rc, fs = lib.run("--checks", "wells")
    assert not [f for f in fs if f["rule"].startswith("wells.pair_gap")]


def test_wells_pair_nwell_gap(tmp_path, hd_lef_text):
    # a copy of nand2_1 whose nwell starts 0.5 um inside its left edge: beside the clean nand2_1 the
    # nwell does not join across the boundary
    bad = NAND + "_nwgap"
    lib = Lib(tmp_path, hd_lef_text, [NAND, TAP])
    c = _nand_copy(lib, bad)
    sh = c.shapes(lib.ly.layer(64, 20))
    (nw,) = [s for s in sh.each() if s.is_box()]
    b = nw.box
    nw.box = db.Box(500, b.bottom, b.right, b.top)
    rc, fs = lib.run("--checks", "wells")
    hits = [f for f in rules(fs, NAND, "wells.pair_gap:nwell") if bad in f["message"]]
    assert hits and rc == 1
    assert hits[0]["x"] in (0.0, 1.38) and 1.3 < hits[0]["y"] < 2.95      # on the shared edge, in the well
    # the tap cell's nwell also meets no nwell there
    assert [f for f in rules(fs, TAP, "wells.pair_gap:nwell") if bad in f["message"]]


def test_wells_pair_implant_gap(tmp_path, hd_lef_text):
    # a copy of nand2_1 with its psdm pulled 0.3 um in from both edges: nand2_1's psdm ends at the
    # shared edge with no implant beyond
    bad = NAND + "_pgap"
    lib = Lib(tmp_path, hd_lef_text, [NAND, TAP])
    c = _nand_copy(lib, bad)
    sh = c.shapes(lib.ly.layer(94, 20))
    for s in list(sh.each()):
        b = s.bbox()
        sh.replace(s, db.Box(max(b.left, 300), b.bottom, min(b.right, 1080), b.top))
    rc, fs = lib.run("--checks", "wells")
    hits = [f for f in rules(fs, NAND, "wells.pair_gap:psdm") if bad in f["message"]]
    assert hits and "meets no implant" in hits[0]["message"]


# ---------------------------------------------------------------- licon.11: lvtn gates keep 0.055
def test_contacts_lvtn_gate_keeps_periphery_licon11(lib):
    # nand2_1's source licons sit 0.050 from the gate (the scnfet value, inside areaid.sc). Under lvtn
    # the gate is nfetlvt for Magic (scnfet is "and-not LVTN") and licon.11 is 0.055: the deleted
    # licon's place is then no longer legal and must not be proposed.
    sh = lib.shapes(NAND, (66, 44))
    for s in list(sh.each()):
        if s.box == db.Box(195, 635, 365, 805):
            sh.erase(s)
    lib.shapes(NAND, (125, 44)).insert(db.Box(0, 0, 1380, 1000))
    rc, fs = lib.run("--checks", "contacts")
    assert not [f for f in rules(fs, NAND, "contacts.single_cut") if "(0.280, 0.720)" in f["message"]]


HS_DIR = HS_PLATFORM


def test_contacts_hs_dlxtn_licon11_lvtn(tmp_path):
    # the former false site: dlxtn_1's second licon at (6.43, 0.855) next to an lvtn gate (Magic: 3 x licon.11)
    for f in ("gds/sky130_fd_sc_hs.gds", "lef/sky130_fd_sc_hs_merged.lef", "lef/sky130_fd_sc_hs.tlef"):
        need_path(HS_DIR / f, "the sky130hs platform")
    rc = main(["check", "--gds", str(HS_DIR / "gds/sky130_fd_sc_hs.gds"),
               "--lef", str(HS_DIR / "lef/sky130_fd_sc_hs_merged.lef"), "--tech", str(HS_DIR / "lef/sky130_fd_sc_hs.tlef"),
               "--cells", r"__(dlxtn_1|a2111oi_2)$", "--checks", "contacts", "-j", "1",
               "--out", str(tmp_path / "o"), "--json", str(tmp_path / "f.json")])
    fs = json.loads((tmp_path / "f.json").read_text())
    # before: a second licon proposed at (6.430, 0.855), 0.050 from the lvtn gate at x = 6.295 (Magic:
    # 3 x licon.11). Now the proposed site keeps 0.055: centre x >= 6.295 + 0.055 + 0.085 (Magic and
    # the KLayout deck accept a licon there: reports/qa/sky130_fd_sc_hs.spotcheck.md)
    (hit,) = rules(fs, "sky130_fd_sc_hs__dlxtn_1", "contacts.single_cut")
    cx, cy = map(float, re.search(r"centred at \(([\d.]+), ([\d.]+)\)", hit["message"]).groups())
    assert "(6.430, 0.855)" not in hit["message"]
    assert cx >= 6.435 - 1e-9 or abs(cy - 0.855) > 0.3
    # the true finding in a2111oi_2 (a second poly licon fits; Magic agrees) stays
    assert rules(fs, "sky130_fd_sc_hs__a2111oi_2", "contacts.single_cut")


def test_abutment_neighbour_nwell_neck(tmp_path, hd_lef_text):
    # a tap copy whose nwell is a box from 0.12 um inside its left edge, starting at y = 2.80: beside
    # nand2_1 (nwell 0.19 past its right edge, up to y = 2.91) the two nwells meet only at a corner
    # overlap of 0.07 x 0.11 um: a neck narrower than nwell.1 (0.84) that neither cell has alone
    bad = TAP + "_nwneck"
    lib = Lib(tmp_path, hd_lef_text, [NAND, TAP])
    c = _tap_copy(lib, bad)
    sh = c.shapes(lib.ly.layer(64, 20))
    for s in list(sh.each()):
        sh.erase(s)
    sh.insert(db.Box(120, 2800, 650, 3700))
    rc, fs = lib.run("--checks", "abutment")
    hits = [f for f in rules(fs, NAND, "abutment.neighbour.width:nwell.1") if bad in f["message"]]
    assert hits and abs(hits[0]["x"] - 1.38) < 0.3, [f["rule"] for f in fs if f["cell"] == NAND]
    # the clean pair has none
    assert not [f for f in fs if "width" in f["rule"] and bad not in f["message"]]
