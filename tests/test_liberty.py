"""Liberty views (issue 5): committed = regenerated, content sanity, one arc per cell re-simulated on
the extracted netlist within 10 %, a halved delay caught, OpenSTA reads and links them cleanly.
Needs build/char/regen/*.lib and build/extract/ (TEST_DEPS of mk/liberty.mk and mk/sim.mk)."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "extract"))
sys.path.insert(0, str(ROOT / "sim" / "char"))
import libcheck  # noqa: E402
import ugsim  # noqa: E402

DESC = ugsim.load_desc()
LIBS = {k: ROOT / "lib" / f"{c['liberty']}.lib" for k, c in DESC["corner"].items()}
REGEN = {k: ROOT / "build" / "char" / "regen" / p.name for k, p in LIBS.items()}
ROW_CELLS = sorted(c for c, d in DESC["cell"].items() if d.get("liberty"))
ARC_CELLS = [c for c in ROW_CELLS if DESC["cell"][c]["kind"] == "logic"]
STA_NET = ROOT / "tests" / "cases" / "electrical" / "sta_top.v"


@pytest.mark.parametrize("corner", list(LIBS))
def test_committed_equals_regenerated(corner):
    assert REGEN[corner].exists(), f"{REGEN[corner]} missing: run make {REGEN[corner].relative_to(ROOT)}"
    diffs = libcheck.compare(LIBS[corner], REGEN[corner])
    assert not diffs, f"{LIBS[corner].name} differs from the regenerated file:\n" + "\n".join(diffs[:10])


def test_compare_catches_a_changed_number(tmp_path):
    text = LIBS["tt"].read_text()
    m = re.search(r"capacitance : ([0-9.e-]+);", text)
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(m.group(0), f"capacitance : {float(m.group(1)) * 1.05:.6g};", 1))
    assert libcheck.compare(LIBS["tt"], bad)


@pytest.mark.parametrize("corner", list(LIBS))
def test_liberty_content(corner):
    from liberty.parser import parse_liberty
    lib = parse_liberty(LIBS[corner].read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert sorted(cells) == ROW_CELLS
    tb = libcheck.tables(LIBS[corner])
    for name in ARC_CELLS:
        c = cells[name]
        assert float(c["cell_leakage_power"]) > 0
        ins, _ = ugsim.verilog_ports(name)
        for pin in c.get_groups("pin"):
            if str(pin["direction"]) == "input":
                assert 0.0005 < float(pin["capacitance"]) < 0.05, (name, pin.args)
            else:
                assert pin.get_groups("internal_power"), name
        for key, (i1, i2, rows) in tb[name].items():
            assert len(rows) == len(i1) == 7 and all(len(r) == len(i2) == 7 for r in rows), key
            for r in rows:      # more load, more delay and slower edges
                assert all(b > a for a, b in zip(r, r[1:])), (name, key, r)
                # a delay may be negative (slow input, light load); a transition may not
                assert key[2].startswith("cell_") or min(r) > 0, (name, key, r)
    for tie, val in (("ug130_cml__cmos_tiehi_1", "1"), ("ug130_cml__cmos_tielo_1", "0")):
        pins = cells[tie].get_groups("pin")
        assert len(pins) == 1 and str(pins[0]["function"]).strip('"') == val
        assert not pins[0].get_groups("timing")


def test_ss_slower_than_tt():
    tt, ss = libcheck.tables(LIBS["tt"]), libcheck.tables(LIBS["ss"])
    for cell in ARC_CELLS:
        for key in tt[cell]:
            if key[2].startswith("cell_"):
                assert libcheck.interp(ss[cell][key], 0.1, 0.01) > libcheck.interp(tt[cell][key], 0.1, 0.01)


@pytest.fixture(scope="module")
def resim(tmp_path_factory):
    base = tmp_path_factory.mktemp("resim")
    with ThreadPoolExecutor(len(LIBS)) as ex:
        futs = {k: ex.submit(libcheck.resim, k, workdir=base / k) for k in LIBS}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("corner", list(LIBS))
def test_one_arc_per_cell_within_10pct(resim, corner):
    sims = resim[corner]
    assert sorted(sims) == ARC_CELLS
    fails = libcheck.check_resim(LIBS[corner], sims)
    assert not fails, "\n".join(fails)


def _halve(text, cell, table):
    """Halve every value of `table` in `cell`'s first timing group."""
    start = text.index(f'cell ("{cell}")')
    t0 = text.index(f"{table} (", start)
    v0 = text.index("values (", t0)
    v1 = text.index(");", v0)
    body = re.sub(r"[0-9.]+(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.6g}", text[v0 + 8:v1])
    return text[:v0 + 8] + body + text[v1:]


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_halved_delay_is_caught(resim, tmp_path, cell):
    _, _, d = resim["tt"][cell]
    table = sorted(d)[0]
    bad = tmp_path / "halved.lib"
    bad.write_text(_halve(LIBS["tt"].read_text(), cell, table))
    fails = libcheck.check_resim(bad, {cell: resim["tt"][cell]})
    assert any(cell in f and table in f for f in fails), fails


def _sta(lib, tmp_path):
    script = tmp_path / "sta.tcl"
    script.write_text(f"""read_liberty {lib}
read_verilog {STA_NET}
link_design ug130_sta_top
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [get_ports a]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_power
exit
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("corner", list(LIBS))
def test_opensta_reads_links_and_times(corner, tmp_path):
    rc, out = _sta(LIBS[corner], tmp_path)
    assert rc == 0, out
    bad = [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    assert not bad, "\n".join(bad)
    assert "slack (MET)" in out
    for cell in ("cmos_inv_1", "cmos_buf_1", "cmos_inv_2", "cmos_buf_2"):
        assert f"ug130_cml__{cell}" in out, cell
    arrival = [float(x) for x in re.findall(r"([0-9.]+)\s+data arrival time", out)]
    assert arrival and all(0.05 < a < 2 for a in arrival), arrival


def test_opensta_reports_a_broken_liberty(tmp_path):
    """The check above can fail: a Liberty file without the buffer cells does not link."""
    text = LIBS["tt"].read_text()
    start = text.index('cell ("ug130_cml__cmos_buf_2")')
    end = text.index('cell ("ug130_cml__cmos_inv_1")')
    bad = tmp_path / "nobuf2.lib"
    bad.write_text(text[:start] + text[end:])
    rc, out = _sta(bad, tmp_path)
    assert rc != 0 or re.search(r"\b(warning|error)\b", out, re.I), out
