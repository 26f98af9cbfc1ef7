"""The QA kit on our own library: no hard findings (the library must be clean)."""
import json
import subprocess
import sys

from ug130.template import ROOT


def test_ug130_library_has_no_hard_findings(tmp_path):
    gds_dir = ROOT / "build" / "gds"
    cells = sorted(p for p in gds_dir.glob("ug130_cml__*.gds"))
    assert cells, "no cells built (make cells)"
    merged = tmp_path / "ug130_cml.gds"
    subprocess.run([sys.executable, "-m", "ug130.build", "--merge", str(merged)] + [str(c) for c in cells],
                   check=True)
    js = tmp_path / "f.json"
    r = subprocess.run([sys.executable, "-m", "ulna_gauge.cli", "check", "--gds", str(merged),
                        "--lef", str(ROOT / "lib" / "ug130_cml.lef"), "--tech", str(ROOT / "tech" / "template.toml"),
                        "--out", str(tmp_path / "out"), "--json", str(js)], capture_output=True, text=True)
    data = json.loads(js.read_text())
    recs = data if isinstance(data, list) else data["findings"]
    hard = [f for f in recs if f["severity"] == "hard"]
    assert r.returncode == 0 and not hard, hard[:10]
    assert len(cells) == len(list((ROOT / "cells" / "spice").glob("*.spice")))
