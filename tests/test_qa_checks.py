"""QA kit checks: for each check a clean sky130_fd_sc_hd cell and a copy damaged by this script in
tmp_path. Kit files are read in place from $PDK_ROOT; nothing damaged is committed."""
from __future__ import annotations

import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from ulna_gauge.cli import main

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
HD = Path(PDK) / "sky130A/libs.ref/sky130_fd_sc_hd"
HD_GDS = HD / "gds/sky130_fd_sc_hd.gds"
HD_LEF = HD / "lef/sky130_fd_sc_hd.lef"
HD_TLEF = HD / "techlef/sky130_fd_sc_hd__nom.tlef"
CASES = Path(__file__).parent / "cases/qa"
P = "sky130_fd_sc_hd__"
TAP = P + "tapvpwrvgnd_1"

pytestmark = pytest.mark.skipif(not HD_GDS.exists(), reason="sky130_fd_sc_hd not installed under $PDK_ROOT")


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
