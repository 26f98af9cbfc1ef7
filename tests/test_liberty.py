"""Liberty views (issue 5): committed = regenerated, content sanity, one arc per cell re-simulated on
the extracted netlist within 10 %, a halved delay caught, OpenSTA reads and links them cleanly.
Needs build/char/regen/*.lib and build/extract/ (TEST_DEPS of mk/liberty.mk and mk/sim.mk)."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from needs import need_icarus, need_ngspice, need_path, need_tool

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "extract"))
sys.path.insert(0, str(ROOT / "sim" / "char"))
import char  # noqa: E402
import libcheck  # noqa: E402
import ugsim  # noqa: E402

DESC = ugsim.load_desc()
LIBS = {k: ROOT / "lib" / f"{c['liberty']}.lib" for k, c in DESC["corner"].items()}
REGEN = {k: ROOT / "build" / "char" / "regen" / p.name for k, p in LIBS.items()}
ROW_CELLS = sorted(c for c, d in DESC["cell"].items() if d.get("liberty"))
ARC_CELLS = [c for c in ROW_CELLS if DESC["cell"][c]["kind"] == "logic"]
STA_NET = ROOT / "tests" / "cases" / "liberty_sta_top.v"
DUAL = [c for c in ARC_CELLS if DESC["cell"][c].get("pairs")]
# fscl_fasum_1 joins the STA netlist when it has a Liberty view (its flag in cells.toml)
FASUM = ("  output ys, ys_n;\n  ug130_cml__fscl_fasum_1 f21 (.A(f6), .A_N(f6n), .B(f4), .B_N(f4n), "
         ".CI(f5), .CI_N(f5n), .S(ys), .S_N(ys_n), .VBN(iref), .VBP(vbp));\n")


@pytest.mark.parametrize("corner", list(LIBS))
def test_committed_equals_regenerated(corner):
    need_path(REGEN[corner], f"make {REGEN[corner].relative_to(ROOT)}")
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
        cd = DESC["cell"][name]
        comp = set((cd.get("pairs") or {}).values())
        for pin in c.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            if pname in (cd.get("bias") or []):
                continue        # bias pins: static nets, no arcs (test_dual_rail_pins_and_arcs)
            if str(pin["direction"]) == "input":
                assert 0.0005 < float(pin["capacitance"]) < 0.05, (name, pin.args)
            elif pname not in comp:     # a pair's energy is stated once, on its true output
                assert pin.get_groups("internal_power"), name
        # dual-rail cells: 3 slews x char.LOADS_D (DSLL: 5 slews), CMOS 7 x 7
        n1, n2 = ((5 if DESC["cell"][name]["family"] == "dsll" else 3), len(char.LOADS_D)) if name in DUAL else (7, 7)
        for key, (i1, i2, rows) in tb[name].items():
            assert len(rows) == len(i1) == n1 and all(len(r) == len(i2) == n2 for r in rows), key
            assert all(b > a for a, b in zip(i1, i1[1:])), (name, key, i1)
            for r in rows:      # more load, more delay and slower edges
                assert all(b > a for a, b in zip(r, r[1:])), (name, key, r)
                # a delay may be negative (slow input, light load); a transition may not
                assert key[2].startswith("cell_") or min(r) > 0, (name, key, r)
    for tie, val in (("ug130_cml__cmos_tiehi_1", "1"), ("ug130_cml__cmos_tielo_1", "0")):
        pins = cells[tie].get_groups("pin")
        assert len(pins) == 1 and str(pins[0]["function"]).strip('"') == val
        assert not pins[0].get_groups("timing")


def test_ss_slower_than_tt():
    """At the same slew and load (a slew inside both tables: driver-driven pairs start slower)."""
    tt, ss = libcheck.tables(LIBS["tt"]), libcheck.tables(LIBS["ss"])
    for cell in ARC_CELLS:
        for key in tt[cell]:
            if key[2].startswith("cell_"):
                s = max(0.1, tt[cell][key][0][0], ss[cell][key][0][0])
                assert libcheck.interp(ss[cell][key], s, 0.01) > libcheck.interp(tt[cell][key], s, 0.01), (cell, key)


@pytest.mark.parametrize("corner", list(LIBS))
def test_dual_rail_pins_and_arcs(corner):
    """Both pins of every pair declared; arcs from each input pin of a pair to each output pin,
    the complement's sense the opposite; bias pins inputs without arcs; static power stated."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(LIBS[corner].read_text())
    cells = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    for name in DUAL:
        cd = DESC["cell"][name]
        pairs = cd["pairs"]
        pins = {str(p.args[0]).strip('"'): p for p in cells[name].get_groups("pin")}
        ins, outs = ugsim.verilog_ports(name)
        assert set(pins) == set(ins) | set(outs), (name, sorted(pins))
        for b in cd.get("bias") or []:
            assert str(pins[b]["direction"]) == "input" and not pins[b].get_groups("timing"), (name, b)
        # FSCL gates draw their tail current all the time: > 10 uA x VDD (the restorer's FSCL
        # input stage: > 1 uA x VDD)
        if DESC["cell"][name]["family"] == "fscl":
            assert float(cells[name]["cell_leakage_power"]) > 10e-6 * 1.8 * 1e9, name
        elif cd.get("in_family") == "fscl":
            assert float(cells[name]["cell_leakage_power"]) > 1e-6 * 1.8 * 1e9, name
        lin = ugsim.logical_inputs(name, cd)
        for o in ugsim.logical_outputs(name, cd):
            for opin in [o] + ([pairs[o]] if o in pairs else []):
                arcs = {}
                for t in pins[opin].get_groups("timing"):
                    arcs[str(t["related_pin"]).strip('"')] = str(t["timing_sense"]) if "timing_sense" in \
                        [a.name for a in t.attributes] else str(t["timing_type"])
                for i in lin:
                    want = [i] + ([pairs[i]] if i in pairs else [])
                    assert all(w in arcs for w in want), (name, opin, i, sorted(arcs))
                    if len(want) == 2 and arcs[i] in flip:
                        assert arcs[want[1]] == flip[arcs[i]], (name, opin, i, arcs)


@pytest.fixture(scope="module")
def resim(tmp_path_factory):
    # the characteriser's needs: ngspice with the kit's models, Icarus for the expected outputs,
    # every cell's extracted netlist (cells under test, their drivers, loads and bias cells)
    need_ngspice()
    need_icarus()
    for c in ugsim.library_cells():
        need_path(ugsim.ext_path(c), "extracted netlist: make sim")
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
    d = resim["tt"][cell][2]
    table = sorted(d)[0]
    bad = tmp_path / "halved.lib"
    bad.write_text(_halve(LIBS["tt"].read_text(), cell, table))
    fails = libcheck.check_resim(bad, {cell: resim["tt"][cell]})
    assert any(cell in f and table in f for f in fails), fails


def _sta(lib, tmp_path):
    need_tool("sta")
    net = tmp_path / "sta_top.v"
    text = STA_NET.read_text()
    through = ""
    if "ug130_cml__fscl_fasum_1" in ROW_CELLS:
        text = text.replace("yd, yd_n);", "yd, yd_n, ys, ys_n);", 1).replace("endmodule", FASUM + "endmodule")
        through = "report_checks -path_delay max -digits 4 -through [get_pins f21/S]\n"
    net.write_text(text)
    script = tmp_path / "sta.tcl"
    script.write_text(f"""read_liberty {lib}
read_verilog {net}
link_design ug130_sta_top
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {{a b c c_n d d_n}}]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
foreach inst [get_cells *] {{ puts "INST [get_full_name $inst] [get_property $inst ref_name]" }}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
foreach p {{f10/X f11/X f12/X f13/X f14/X f15/X f16/X f17/CO f18/X f19/Q f20/Y}} {{
  report_checks -path_delay max -digits 4 -through [get_pins $p]
}}
report_checks -path_delay max -digits 4 -through [get_pins c2/X]
report_checks -path_delay max -digits 4 -through [get_pins d1/X_N]
{through}report_power
exit
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("corner", list(LIBS))
def test_opensta_reads_links_and_times(corner, tmp_path):
    rc, out = _sta(LIBS[corner], tmp_path)
    assert rc == 0, out
    bad = [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b", ln, re.I)]
    assert not bad, "\n".join(bad)
    assert "slack (MET)" in out
    linked = set(re.findall(r"^INST \S+ (\S+)$", out, re.M))
    assert linked == set(ROW_CELLS), sorted(set(ROW_CELLS) ^ linked)
    for cell in ("cmos_inv_1", "cmos_buf_1", "cmos_inv_2", "cmos_buf_2"):
        assert f"ug130_cml__{cell}" in out, cell
    for cell in DUAL:       # every dual-rail cell on a timed path
        assert f"({cell})" in out, cell
    arrival = [float(x) for x in re.findall(r"([0-9.]+)\s+data arrival time", out)]
    assert arrival and all(0.05 < a < 40 for a in arrival), arrival


def test_opensta_reports_a_broken_liberty(tmp_path):
    """The check above can fail: a Liberty file without the buffer cells does not link."""
    text = LIBS["tt"].read_text()
    start = text.index('cell ("ug130_cml__cmos_buf_2")')
    end = text.index('cell ("ug130_cml__cmos_inv_1")')
    assert start < end
    bad = tmp_path / "nobuf2.lib"
    bad.write_text(text[:start] + text[end:])
    rc, out = _sta(bad, tmp_path)
    assert rc != 0 or re.search(r"\b(warning|error)\b", out, re.I), out


# ---- the latch's setup/hold at its closing edge, the bias pins' capacitance (issue 5)
LATCH = "ug130_cml__fscl_latch_1"
LATCH_PINS = (LATCH, "D", "D_N", "CLK", "CLK_N", "Q")
# every bias input: the dual-rail cells' VBN/VBP/VREF and the reference generator's VBP
BIAS_PINS = {c: list(DESC["cell"][c].get("bias") or []) for c in ROW_CELLS if DESC["cell"][c].get("bias")}
BIAS_PINS.update({c: ugsim.verilog_ports(c)[0] for c in ROW_CELLS if DESC["cell"][c]["kind"] == "vref"})


def _latch_text(text):
    start = text.index(f'cell ("{LATCH}")')
    end = text.index('\n  cell (', start + 1) if '\n  cell (' in text[start + 1:] else len(text)
    return start, end


@pytest.mark.parametrize("corner", list(LIBS))
def test_latch_setup_hold(corner):
    """Groups present (D, D_N x CLK falling, CLK_N rising x setup, hold x rise, fall), finite, and
    within the bounds of libcheck.check_latch: setup + hold >= 0, hold <= CLK slew,
    setup <= D->Q delay + CLK slew; D_N and CLK_N consistent with D and CLK."""
    fails = libcheck.check_latch(LIBS[corner], *LATCH_PINS)
    assert not fails, "\n".join(fails)
    cons = libcheck.constraints(LIBS[corner])[LATCH]
    assert len(cons) == 16, sorted(cons)


def test_latch_check_catches_a_removed_setup_group(tmp_path):
    text = LIBS["tt"].read_text()
    s, e = _latch_text(text)
    cell = text[s:e]
    m = re.search(r'      timing \(\) \{\n        related_pin : "CLK";\n        timing_type : setup_falling;\n'
                  r'.*?\n      \}\n', cell, re.S)
    assert m
    bad = tmp_path / "nosetup.lib"
    bad.write_text(text[:s] + cell[:m.start()] + cell[m.end():] + text[e:])
    fails = libcheck.check_latch(bad, *LATCH_PINS)
    assert any("no constraint setup_falling" in f for f in fails), fails


def test_latch_check_catches_setup_beyond_minus_hold(tmp_path):
    """Every setup value (all pins, both clocks, so the copies stay consistent) set 50 ps below
    -hold: a window of negative width, which a latch cannot have."""
    text = LIBS["tt"].read_text()
    cons = libcheck.constraints(LIBS["tt"])[LATCH]
    hold = max(v for k, (_, _, v) in cons.items() if k[2].startswith("hold_"))
    s, e = _latch_text(text)
    parts = LATCH_TIMING.split(text[s:e])
    for i, p in enumerate(parts):
        if "timing_type : setup_" in p:
            parts[i] = re.sub(r'values \( "[-0-9.e]+" \)', f'values ( "{-hold - 0.05:.6g}" )', p)
    bad = tmp_path / "negsetup.lib"
    bad.write_text(text[:s] + "".join(parts) + text[e:])
    fails = libcheck.check_latch(bad, *LATCH_PINS)
    assert any("setup" in f and "+ hold" in f for f in fails), fails


LATCH_TIMING = re.compile(r"(?=      timing \(\) \{\n)")


@pytest.mark.parametrize("corner", list(LIBS))
def test_bias_pin_capacitance(corner):
    """Every bias input has a capacitance: > 0.5 fF (each drives at least one transistor gate,
    the smallest 0.42 x 0.15 um at ~8 fF/um2, plus its wiring) and < 0.1 pF (a few gates of a
    standard-cell-sized bias mirror)."""
    caps = libcheck.bias_caps(LIBS[corner], BIAS_PINS)
    assert LATCH in BIAS_PINS and {c for c, _ in caps} == set(BIAS_PINS), caps
    bad = {k: v for k, v in caps.items() if v is None or not 0.0005 < v < 0.1}
    assert not bad, bad


def test_bias_cap_check_catches_a_missing_capacitance(tmp_path):
    text = LIBS["tt"].read_text()
    start = text.index('cell ("ug130_cml__fscl_buf_1")')
    p = text.index('pin ("VBN")', start)
    c = text.index("capacitance :", p)
    line_end = text.index("\n", c)
    bad = tmp_path / "nocap.lib"
    bad.write_text(text[:text.rindex("\n", 0, c)] + text[line_end:])     # the line removed
    caps = libcheck.bias_caps(bad, {"ug130_cml__fscl_buf_1": ["VBN", "VBP"]})
    assert caps[("ug130_cml__fscl_buf_1", "VBN")] is None and caps[("ug130_cml__fscl_buf_1", "VBP")] > 0
