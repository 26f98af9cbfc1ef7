"""Planted fault on the real ug130_cml__fscl_mux2_1: the true and complement inputs of one pair
swapped in a tmp copy of the generated layout must give the QA kit's function.mismatch (X and
X_N, the S = 0 half of the vectors); the clean cell must give none.

Two ways of swapping the A0 pair:
- labels: the A0 and A0_N pin labels (and, through lefgen on the damaged GDS, the LEF pins)
  trade places; the devices are untouched.
- pads: each of the two input pads keeps its poly and licon, but its li1 (pad landing and pin
  shape) and its label move onto the other pad, so pin A0 now drives the A0_N gate and vice
  versa (the fault a mis-wired poly contact would make).
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ulna_gauge.cli import main

ROOT = Path(__file__).resolve().parents[1]
CELL = "ug130_cml__fscl_mux2_1"
LI1_LABEL = (67, 5)
LI1 = (67, 20)
LI1_PIN = (67, 16)


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    lst = subprocess.run([sys.executable, "-m", "ug130.build", "--list"], capture_output=True, text=True,
                         check=True, cwd=ROOT)
    assert CELL in lst.stdout.split(), f"no layout generator for {CELL} in cells/layout/"
    d = tmp_path_factory.mktemp("mux2")
    gds = d / f"{CELL}.gds"
    subprocess.run([sys.executable, "-m", "ug130.build", CELL, str(gds)], check=True, cwd=ROOT)
    return gds


def _check(tmp_path, gds, tag):
    lef = tmp_path / f"{tag}.lef"
    subprocess.run([sys.executable, "-m", "ug130.lefgen", str(lef), str(gds)], check=True, cwd=ROOT)
    js = tmp_path / f"{tag}.json"
    rc = main(["check", "--gds", str(gds), "--lef", str(lef), "--tech", str(ROOT / "tech/template.toml"),
               "--verilog", str(ROOT / "cells/verilog" / f"{CELL}.v"), "--out", str(tmp_path / tag),
               "--json", str(js), "-j", "1"])
    return rc, json.loads(js.read_text())


def _labels(cell, text):
    return [lb for lb in cell.labels if lb.text == text and (lb.layer, lb.texttype) == LI1_LABEL]


def _damage(src, dst, how):
    lib = gdstk.read_gds(str(src))
    c = [k for k in lib.cells if k.name == CELL][0]
    (a,), (b,) = _labels(c, "A0"), _labels(c, "A0_N")
    if how == "labels":
        a.text, b.text = "A0_N", "A0"
    else:
        # move each pad's li1 (pad landing and pin shape) with its label to the other pad's x:
        # pin A0 now sits on the A0_N gates' pad and vice versa
        dx = b.origin[0] - a.origin[0]
        moved = []
        for lb, s in ((a, dx), (b, -dx)):
            x, y = lb.origin
            for p in list(c.polygons):
                if (p.layer, p.datatype) in (LI1, LI1_PIN):
                    (x0, y0), (x1, y1) = p.bounding_box()
                    if x0 <= x <= x1 and y0 <= y <= y1 and x1 - x0 < 0.4 and y1 - y0 < 0.4:
                        moved.append((p, s))
        assert len(moved) == 4, f"expected li1 + li1.pin at each of the two pads, got {len(moved)}"
        for p, s in moved:
            p.translate(s, 0)
        a.origin, b.origin = (a.origin[0] + dx, a.origin[1]), (b.origin[0] - dx, b.origin[1])
    lib.write_gds(str(dst))


def test_mux2_clean_has_no_mismatch(tmp_path, clean_gds):
    rc, fs = _check(tmp_path, clean_gds, "clean")
    hard = [f for f in fs if f["severity"] == "hard"]
    assert rc == 0 and not hard, hard
    assert not [f for f in fs if f["rule"].startswith("function.")], fs


@pytest.mark.parametrize("how", ["labels", "pads"])
def test_mux2_a0_pair_swapped(tmp_path, clean_gds, how):
    (tmp_path / how).mkdir()
    bad = tmp_path / how / f"{CELL}.gds"
    _damage(clean_gds, bad, how)
    rc, fs = _check(tmp_path / how, bad, how)
    hits = [f for f in fs if f["rule"] == "function.mismatch"]
    assert rc == 1, fs
    assert {f["severity"] for f in hits} == {"hard"}
    # X = S ? A1 : ~A0 now: both outputs differ on the four S = 0 vectors
    assert sorted(h["message"].split()[1] for h in hits) == ["X", "X_N"], hits
    assert all("4 of 8 vectors differ" in h["message"] for h in hits), hits
