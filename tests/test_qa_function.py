"""QA kit check 8 (function) and the double-cut damages of check 6.

- sky130_fd_sc_hd cells read in place from $PDK_ROOT, with their Liberty cell groups (tt_025C_1v80)
  copied into a small Liberty in tmp_path (the full file takes ~10 s to parse): clean, then damaged
  (inputs swapped, an input label moved onto another input, an output's li1 cut in two).
- Our own CMOS cells from build/gds with cells/verilog/*.v.
- A synthetic FSCL inverter drawn here (klayout.db) to test the current-steering evaluation: clean
  and with A/A_N swapped.
- A synthetic mirror-loaded comparator + inverter (FSCL-to-CMOS restorer): clean, A/A_N swapped,
  the mirror's diode connection cut, a wrong model; and the real ug130_cml__fscl_out_1 from its
  layout generator.
- Synthetic double mcon and double via pairs, one of each deleted."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ulna_gauge.cli import main
from ulna_gauge.checks.function import simulate
from needs import BUILD, HD_GDS, HD_LEF, HD_LIB_TT as HD_LIB, HD_TLEF, need_glob, need_path
from test_qa_checks import Lib, P, rules, macro_text

ROOT = Path(__file__).resolve().parents[1]
A21 = P + "a21oi_1"
CLEAN = [P + "inv_1", P + "nand2_1", A21, P + "mux2_1", P + "fah_1"]


def _cell_group(text, name):
    i = text.index(f'cell ("{name}")')
    j, depth = text.index("{", i), 0
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1]
    raise AssertionError(name)


@pytest.fixture(scope="module")
def small_lib(tmp_path_factory):
    text = need_path(HD_LIB, "the kit's hd Liberty at tt").read_text()
    p = tmp_path_factory.mktemp("lib") / "hd_small.lib"
    p.write_text("library (hd_small) {\n" + "\n".join(_cell_group(text, c) for c in CLEAN) + "\n}\n")
    return str(p)


@pytest.fixture(scope="module")
def hd_lef_text():
    need_path(HD_GDS, "the kit's hd GDS")
    need_path(HD_TLEF, "the kit's hd tech LEF")          # Lib.run's default --tech
    return need_path(HD_LEF, "the kit's hd LEF").read_text()


def fn(fs, cell, rule="function."):
    return [f for f in fs if f["cell"] == cell and f["rule"].startswith(rule)]


def test_simulate_transmission_gate_xor():
    # B-controlled transmission gates pass A or !A: Y = A ^ B (nets: 1 VPWR 0 VGND, 10 A, 11 B, 12 !A,
    # 13 !B, 20 Y). Not resolvable by the plain ternary pass alone.
    inv = lambda i, o: [("p", i, 1, o, None), ("n", i, 0, o, None)]
    devs = inv(10, 12) + inv(11, 13) + [("n", 13, 10, 20, None), ("p", 11, 10, 20, None),
                                        ("n", 11, 12, 20, None), ("p", 13, 12, 20, None)]
    for a in (0, 1):
        for b in (0, 1):
            assert simulate(devs, {1: 1, 0: 0, 10: a, 11: b})[20] == a ^ b
    # a floating gate stays unknown: no optimistic guess
    v = simulate(inv(10, 12) + [("n", 99, 12, 20, None), ("p", 98, 1, 20, None)], {1: 1, 0: 0, 10: 0})
    assert v[20] == "X"


def test_hd_cells_clean(tmp_path, hd_lef_text, small_lib):
    lib = Lib(tmp_path, hd_lef_text, CLEAN)
    rc, fs = lib.run("--checks", "function", "--lib", small_lib)
    assert not [f for f in fs if f["check"] == "function"], fs
    assert rc == 0


def test_hd_a21oi_inputs_swapped(tmp_path, hd_lef_text, small_lib):
    lib = Lib(tmp_path, hd_lef_text, [A21])
    n = 0
    for s in lib.shapes(A21, (67, 5)).each():
        if s.is_text() and s.text.string in ("A1", "B1"):
            t = s.text
            t.string = {"A1": "B1", "B1": "A1"}[t.string]
            s.text = t
            n += 1
    assert n == 5
    rc, fs = lib.run("--checks", "function", "--lib", small_lib)
    hits = fn(fs, A21, "function.mismatch")
    assert rc == 1 and len(hits) == 1 and "output Y" in hits[0]["message"]
    # Y = !((A1&A2)|B1); with A1/B1 exchanged the layout computes !((B1&A2)|A1): first difference at 001
    assert "A1=0 A2=0 B1=1: layout gives 1" in hits[0]["message"] and "gives 0;" in hits[0]["message"]


def test_hd_a21oi_label_moved_onto_other_input(tmp_path, hd_lef_text, small_lib):
    lib = Lib(tmp_path, hd_lef_text, [A21])
    for s in lib.shapes(A21, (67, 5)).each():
        if s.is_text() and s.text.string == "A2":
            t = s.text
            t.trans = db.Trans(db.Vector(1150, 1190))        # onto A1's li1
            s.text = t
    rc, fs = lib.run("--checks", "function", "--lib", small_lib)
    assert fn(fs, A21, "function.pins_shorted") and "A1 and A2" in fn(fs, A21, "function.pins_shorted")[0]["message"]
    assert fn(fs, A21, "function.mismatch") and rc == 1      # A2's gate now floats: Y is unknown


def test_hd_a21oi_output_li1_cut(tmp_path, hd_lef_text, small_lib):
    lib = Lib(tmp_path, hd_lef_text, [A21])
    li = lib.ly.layer(67, 20)
    c = lib.ly.cell(A21)
    r = db.Region(c.shapes(li))
    before = r.merged().count()
    r -= db.Region(db.Box(400, 1000, 700, 1100))               # gap in Y's stem between NMOS and PMOS drains
    assert r.merged().count() == before + 1
    c.shapes(li).clear()
    c.shapes(li).insert(r)
    rc, fs = lib.run("--checks", "function", "--lib", small_lib)
    hits = fn(fs, A21, "function.mismatch")
    assert rc == 1 and len(hits) == 1 and "layout gives Z" in hits[0]["message"]


def test_ug130_cmos_cells_function(tmp_path):
    cells = need_glob(BUILD / "gds", "ug130_cml__cmos_*.gds", "make cells")
    merged = tmp_path / "m.gds"
    every = sorted((ROOT / "build/gds").glob("ug130_cml__*.gds"))
    subprocess.run([sys.executable, "-m", "ug130.build", "--merge", str(merged)] + [str(c) for c in every], check=True)
    js = tmp_path / "f.json"
    rc = main(["check", "--gds", str(merged), "--lef", str(ROOT / "lib/ug130_cml.lef"), "--checks", "function",
               "--verilog", str(ROOT / "cells/verilog"), "--cells", "cmos_", "--out", str(tmp_path / "o"),
               "--json", str(js), "-j", "1"])
    fs = json.loads(js.read_text())
    assert rc == 0 and not fs, fs
    # the same cells against a wrong model (buffer called an inverter) must fail
    bad = tmp_path / "v"
    bad.mkdir()
    for v in (ROOT / "cells/verilog").glob("ug130_cml__cmos_*.v"):
        t = v.read_text()
        t = re.sub(r"assign X = A;", "assign X = ~A;", t)
        t = re.sub(r"assign Y = ~A;", "assign Y = A;", t)
        t = t.replace("1'b1", "1'bX").replace("1'b0", "1'b1").replace("1'bX", "1'b0")
        (bad / v.name).write_text(t)
    rc = main(["check", "--gds", str(merged), "--lef", str(ROOT / "lib/ug130_cml.lef"), "--checks", "function",
               "--verilog", str(bad), "--cells", "cmos_", "--out", str(tmp_path / "o2"), "--json", str(js), "-j", "1"])
    fs = json.loads(js.read_text())
    assert rc == 1 and {f["cell"] for f in fs if f["rule"] == "function.mismatch"} == \
        {c.stem for c in cells}


# ------------------------------------------------------------------ synthetic cells
DBU = 1000


def _b(x1, y1, x2, y2):
    return db.Box(int(round(x1 * DBU)), int(round(y1 * DBU)), int(round(x2 * DBU)), int(round(y2 * DBU)))


def write_synth(tmp, cells):
    """cells: name -> (layout builder(cell, L), width, height, pins {name: direction}); writes lib.gds/lib.lef"""
    ly = db.Layout()
    ly.dbu = 1 / DBU
    L = lambda l, d: ly.layer(l, d)
    lef = ["VERSION 5.7 ;\n"]
    for name, (build, w, h, pins) in cells.items():
        c = ly.create_cell(name)
        build(c, L)
        lef.append(f"MACRO {name}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE {w:.3f} BY {h:.3f} ;\n")
        for p, d in pins.items():
            lef.append(f"  PIN {p}\n    DIRECTION {d} ;\n    USE SIGNAL ;\n  END {p}\n")
        lef.append(f"END {name}\n")
    lef.append("END LIBRARY\n")
    ly.write(str(tmp / "lib.gds"))
    (tmp / "lib.lef").write_text("".join(lef))
    return tmp / "lib.gds", tmp / "lib.lef"


def run(tmp, *extra):
    js = tmp / "f.json"
    rc = main(["check", "--gds", str(tmp / "lib.gds"), "--lef", str(tmp / "lib.lef"), "--out", str(tmp / "out"),
               "--json", str(js), "-j", "1", *extra])
    return rc, json.loads(js.read_text())


FSCL_NETS = ["VGND", "VPWR", "VBN", "VBP", "A", "A_N", "X", "X_N", "T"]
# FSCL inverter X = !A: tail, pair, diode loads, PMOS sources (type, gate, source, drain)
FSCL_DEVS = [("n", "VBN", "VGND", "T"), ("n", "A", "T", "X"), ("n", "A_N", "T", "X_N"),
             ("n", "X", "VGND", "X"), ("n", "X_N", "VGND", "X_N"),
             ("p", "VBP", "VPWR", "X"), ("p", "VBP", "VPWR", "X_N")]


def fscl_inverter(swap=False):
    return bus_cell(FSCL_DEVS, FSCL_NETS, {"A": "A_N", "A_N": "A"} if swap else {}, {"T"})


def bus_cell(devs, nets, labels, internal):
    """one transistor per column, every net on a met1 bus (labelled unless internal; labels renames)"""
    def build(c, L):
        bus_y = {n: 2.0 + 0.5 * j for j, n in enumerate(nets)}
        xmax = 2.0 * len(devs)
        for n, y in bus_y.items():
            c.shapes(L(68, 20)).insert(_b(-0.2, y, xmax, y + 0.3))
            if n not in internal:
                c.shapes(L(68, 5)).insert(db.Text(labels.get(n, n), db.Trans(db.Vector(0, int(round((y + 0.15) * DBU))))))

        def stub(x, y0, net):                       # li1 from y0 up to the net's bus, mcon at the bus
            yb = bus_y[net]
            c.shapes(L(67, 20)).insert(_b(x - 0.125, y0, x + 0.125, yb + 0.3))
            c.shapes(L(67, 44)).insert(_b(x - 0.085, yb + 0.065, x + 0.085, yb + 0.235))

        for i, (t, gnet, s, d) in enumerate(devs):
            x0 = 2.0 * i
            c.shapes(L(65, 20)).insert(_b(x0, 0, x0 + 1.2, 0.6))
            c.shapes(L(93, 44) if t == "n" else L(94, 20)).insert(_b(x0 - 0.13, -0.13, x0 + 1.33, 0.73))
            if t == "p":
                c.shapes(L(64, 20)).insert(_b(x0 - 0.2, -0.2, x0 + 1.4, 0.8))
            c.shapes(L(66, 20)).insert(_b(x0 + 0.5, -0.15, x0 + 0.7, 1.35))
            c.shapes(L(66, 20)).insert(_b(x0 + 0.45, 1.0, x0 + 0.75, 1.35))
            c.shapes(L(66, 44)).insert(_b(x0 + 0.515, 1.1, x0 + 0.685, 1.27))
            stub(x0 + 0.6, 1.05, gnet)
            for xs, net in ((x0 + 0.225, s), (x0 + 0.975, d)):
                c.shapes(L(66, 44)).insert(_b(xs - 0.085, 0.2, xs + 0.085, 0.37))
                stub(xs, 0.1, net)
    return build


FSCL_V = """module fscl_inv (X, X_N, A, A_N, VBN, VBP);
  output X, X_N;
  input A, A_N, VBN, VBP;
  assign X = ~A;
  assign X_N = A;
endmodule
"""


@pytest.mark.parametrize("swap", [False, True])
def test_fscl_current_steering(tmp_path, swap):
    pins = {"A": "INPUT", "A_N": "INPUT", "VBN": "INPUT", "VBP": "INPUT", "X": "OUTPUT", "X_N": "OUTPUT"}
    write_synth(tmp_path, {"fscl_inv": (fscl_inverter(swap), 14.0, 7.0, pins)})
    (tmp_path / "fscl_inv.v").write_text(FSCL_V)
    rc, fs = run(tmp_path, "--checks", "function", "--verilog", str(tmp_path / "fscl_inv.v"))
    hits = [f for f in fs if f["rule"] == "function.mismatch"]
    if not swap:
        assert rc == 0 and not fs, fs
    else:
        assert rc == 1 and {f["message"].split()[1] for f in hits} == {"X", "X_N"}
        m = next(f["message"] for f in hits if f["message"].startswith("output X "))
        assert "at A=0: layout gives 0 (current steering: the X branch conducts)" in m and "2 of 2" in m


def test_fscl_tail_missing_neither_branch(tmp_path):
    # the pair's common source is not tied to a tail: no branch conducts
    global FSCL_DEVS
    saved = FSCL_DEVS
    FSCL_DEVS = [d for d in saved if d[1] != "VBN"]
    try:
        write_synth(tmp_path, {"fscl_inv": (fscl_inverter(), 14.0, 7.0, {"A": "INPUT", "A_N": "INPUT",
                                                                        "X": "OUTPUT", "X_N": "OUTPUT"})})
    finally:
        FSCL_DEVS = saved
    (tmp_path / "fscl_inv.v").write_text(FSCL_V)
    rc, fs = run(tmp_path, "--checks", "function", "--verilog", str(tmp_path / "fscl_inv.v"))
    assert rc == 1 and any("neither branch conducts" in f["message"] for f in fs)


# FSCL-to-CMOS restorer: NMOS pair on a VBN tail, PMOS current-mirror load (diode on D), the output
# side O into a CMOS inverter. A = 1: O's branch conducts, O low, Y = 1.
MIRROR_NETS = ["VGND", "VPWR", "VBN", "A", "A_N", "Y", "S", "D", "O", "G"]
MIRROR_DEVS = [("n", "VBN", "VGND", "S"), ("n", "A", "S", "O"), ("n", "A_N", "S", "D"),
               ("p", "D", "VPWR", "D"), ("p", "D", "VPWR", "O"),
               ("n", "O", "VGND", "Y"), ("p", "O", "VPWR", "Y")]
MIRROR_V = """module fscl_out (Y, A, A_N, VBN);
  output Y;
  input A, A_N, VBN;
  assign Y = A & ~A_N;
endmodule
"""


@pytest.mark.parametrize("damage", ["", "swap", "diode_cut", "model_inverted"])
def test_mirror_loaded_comparator(tmp_path, damage):
    devs = list(MIRROR_DEVS)
    if damage == "diode_cut":       # the mirror gates (G) no longer tied to the diode side's drain D
        devs[3:5] = [("p", "G", "VPWR", "D"), ("p", "G", "VPWR", "O")]
    labels = {"A": "A_N", "A_N": "A"} if damage == "swap" else {}
    pins = {"A": "INPUT", "A_N": "INPUT", "VBN": "INPUT", "Y": "OUTPUT"}
    write_synth(tmp_path, {"fscl_out": (bus_cell(devs, MIRROR_NETS, labels, {"S", "D", "O", "G"}),
                                        14.0, 7.0, pins)})
    v = MIRROR_V.replace("A & ~A_N", "~A & A_N") if damage == "model_inverted" else MIRROR_V
    (tmp_path / "fscl_out.v").write_text(v)
    rc, fs = run(tmp_path, "--checks", "function", "--verilog", str(tmp_path / "fscl_out.v"))
    hits = [f for f in fs if f["rule"] == "function.mismatch"]
    if not damage:
        assert rc == 0 and not fs, fs
    elif damage == "diode_cut":     # the mirror is not recognised: O and Y stay unknown
        assert rc == 1 and len(hits) == 1 and "layout gives X (static CMOS)" in hits[0]["message"]
        assert "2 of 2" in hits[0]["message"]
    else:                           # a true/complement swap or a wrong model: Y is the complement
        assert rc == 1 and len(hits) == 1
        got = 1 if damage == "swap" else 0
        assert f"output Y at A=0: layout gives {got} (static CMOS)" in hits[0]["message"]
        assert f"gives {1 - got};" in hits[0]["message"] and "2 of 2" in hits[0]["message"]


def test_mirror_both_branches_conduct_stays_unknown():
    # pair gates tied together (both on): the mirror output cannot be resolved and stays X
    from ulna_gauge.checks.function import resolve_mirrors
    nm = {n: i for i, n in enumerate(MIRROR_NETS)}
    devs = [(t, nm[g], nm[s], nm[d], None) for t, g, s, d in MIRROR_DEVS]
    fixed = {nm["VPWR"]: 1, nm["VGND"]: 0, nm["A"]: 1, nm["A_N"]: 1}
    vals, notes = resolve_mirrors(devs, fixed, {nm["VPWR"]}, simulate(devs, fixed), {nm["VBN"]}, {nm["VGND"]})
    assert vals[nm["O"]] == "X" and vals[nm["Y"]] == "X"
    assert notes == {nm["O"]: "mirror-loaded pair: both branches conduct"}
    fixed[nm["A_N"]] = 0
    vals, notes = resolve_mirrors(devs, fixed, {nm["VPWR"]}, simulate(devs, fixed), {nm["VBN"]}, {nm["VGND"]})
    assert vals[nm["O"]] == 0 and vals[nm["Y"]] == 1 and not notes


def test_ug130_fscl_out_real_cell(tmp_path):
    """the real restorer, generated from cells/layout, against its Verilog (and against a wrong one)"""
    cell = "ug130_cml__fscl_out_1"
    lst = subprocess.run([sys.executable, "-m", "ug130.build", "--list"], capture_output=True, text=True, check=True)
    assert cell in lst.stdout.split(), f"no layout generator for {cell} in cells/layout/"
    gds = tmp_path / f"{cell}.gds"
    subprocess.run([sys.executable, "-m", "ug130.build", cell, str(gds)], check=True)
    lef = tmp_path / "fo.lef"
    subprocess.run([sys.executable, "-m", "ug130.lefgen", str(lef), str(gds)], check=True)
    vsrc = ROOT / "cells/verilog" / f"{cell}.v"
    js = tmp_path / "f.json"
    args = ["check", "--gds", str(gds), "--lef", str(lef), "--checks", "function", "--json", str(js), "-j", "1"]
    rc = main(args + ["--verilog", str(vsrc), "--out", str(tmp_path / "o")])
    fs = json.loads(js.read_text())
    assert rc == 0 and not fs, fs
    bad = tmp_path / f"{cell}.v"
    bad.write_text(vsrc.read_text().replace("assign Y = A & ~A_N;", "assign Y = ~A & A_N;"))
    rc = main(args + ["--verilog", str(bad), "--out", str(tmp_path / "o2")])
    fs = json.loads(js.read_text())
    assert rc == 1 and [f["rule"] for f in fs] == ["function.mismatch"], fs


def double_cuts(drop_mcon=False, drop_via=False):
    def build(c, L):
        c.shapes(L(67, 20)).insert(_b(0, 0, 1.2, 0.5))       # li1
        c.shapes(L(68, 20)).insert(_b(0, 0, 1.2, 1.2))       # met1
        c.shapes(L(69, 20)).insert(_b(0, 0.7, 1.2, 1.2))     # met2
        for k, x in enumerate((0.2, 0.56)):                   # mcon pair (ct.2 0.19 apart)
            if not (drop_mcon and k == 1):
                c.shapes(L(67, 44)).insert(_b(x, 0.165, x + 0.17, 0.335))
        for k, x in enumerate((0.2, 0.55)):                   # via pair
            if not (drop_via and k == 1):
                c.shapes(L(68, 44)).insert(_b(x, 0.875, x + 0.15, 1.025))
    return build


@pytest.mark.parametrize("drop", ["", "mcon", "via"])
def test_contacts_double_pair_one_deleted(tmp_path, drop):
    write_synth(tmp_path, {"dbl": (double_cuts(drop == "mcon", drop == "via"), 1.2, 1.2, {})})
    rc, fs = run(tmp_path, "--checks", "contacts")
    hits = [f for f in fs if f["rule"] == "contacts.single_cut"]
    if not drop:
        assert not hits and rc == 0
    else:
        assert len(hits) == 1 and hits[0]["layer"] == drop and rc == 1
        assert "a second fits" in hits[0]["message"]
