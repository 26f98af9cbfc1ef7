"""The QA kit on our own library: no hard findings (the library must be clean)."""
import json
import subprocess
import sys

from needs import need_glob, need_path
from ug130.template import ROOT


def test_ug130_library_has_no_hard_findings(tmp_path):
    gds_dir = ROOT / "build" / "gds"
    cells = need_glob(gds_dir, "ug130_cml__*.gds", "make cells")
    merged = tmp_path / "ug130_cml.gds"
    subprocess.run([sys.executable, "-m", "ug130.build", "--merge", str(merged)] + [str(c) for c in cells],
                   check=True)
    js = tmp_path / "f.json"
    r = subprocess.run([sys.executable, "-m", "ulna_gauge.cli", "check", "--gds", str(merged),
                        "--lef", str(ROOT / "lib" / "ug130_cml.lef"), "--tech", str(ROOT / "tech" / "template.toml"),
                        "--verilog", str(ROOT / "cells" / "verilog"),
                        "--out", str(tmp_path / "out"), "--json", str(js)], capture_output=True, text=True)
    data = json.loads(js.read_text())
    recs = data if isinstance(data, list) else data["findings"]
    hard = [f for f in recs if f["severity"] == "hard"]
    assert r.returncode == 0 and not hard, hard[:10]
    assert not [f for f in recs if f["rule"] == "function.no_model"]      # every cell with an output has a model
    assert len(cells) == len(list((ROOT / "cells" / "spice").glob("*.spice*")))


def _kit(tmp_path, gds, lef):
    js = tmp_path / "f.json"
    r = subprocess.run([sys.executable, "-m", "ulna_gauge.cli", "check", "--gds", str(gds), "--lef", str(lef),
                        "--tech", str(ROOT / "tech" / "template.toml"), "--out", str(tmp_path / "out"),
                        "--json", str(js)], capture_output=True, text=True)
    data = json.loads(js.read_text())
    return r.returncode, (data if isinstance(data, list) else data["findings"])


def test_bias_strap_moved_onto_vpwr_is_caught(tmp_path):
    """Planted fault: the VBP strap of the FSCL buffer moved onto the VPWR rail."""
    import gdstk
    from ug130 import lefgen
    from ug130.template import LAYERS, T
    cell = "ug130_cml__fscl_buf_1"
    src = need_path(ROOT / "build" / "gds" / f"{cell}.gds", "make cells")
    y0, y1 = T["bias"]["vbp_y"], T["cell"]["height"]
    for name, g in (("clean", src), ("damaged", tmp_path / "damaged.gds")):
        if name == "damaged":
            lib = gdstk.read_gds(str(src))
            c = lib[cell]
            moved = 0
            for p in c.polygons:
                if (p.layer, p.datatype) in (LAYERS["met2"], LAYERS["met2.pin"]) and \
                        abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y0) < 1e-6 and \
                        p.bounding_box()[1][0] - p.bounding_box()[0][0] > 1.0:
                    p.translate(0, y1 - y0)
                    moved += 1
            for lb in c.labels:
                if lb.text == "VBP":
                    lb.origin = (lb.origin[0], y1)
            assert moved == 2, "VBP strap and pin shape not found"
            lib.write_gds(str(g))
        lef = tmp_path / f"{name}.lef"
        lef.write_text("VERSION 5.8 ;\n" + lefgen.macro(g, cell) + "END LIBRARY\n")
        rc, recs = _kit(tmp_path / name, g, lef)
        hits = [f for f in recs if f["cell"] == cell and f["rule"] == "grid.bias_row"]
        if name == "clean":
            assert rc == 0 and not hits
        else:
            assert rc == 1 and hits and hits[0]["message"].startswith("bias pin VBP")
