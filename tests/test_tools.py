"""tools.model_lib: the one-section model library must give the kit's numbers (same devices,
same parameters), and a section the kit does not have must be one clear error."""
import pytest

from ug130 import tools

# one nfet and one pfet of the sizes our cells use, at a few bias points (one pair per point)
POINTS = [(0.6, 0.9), (1.2, 0.4), (1.8, 1.8)]


def op_currents(tmp_path, lib, section, tag):
    """One ngspice run (the kit library takes ~7 s to load): {point: (I(drain), I(pfet body))}."""
    body = []
    for k, (vg, vd) in enumerate(POINTS):
        body += [f"Vg{k} g{k} 0 {vg}", f"Vd{k} d{k} 0 {vd}", f"Vb{k} b{k} 0 1.8",
                 f"Xn{k} d{k} g{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                 f"Xp{k} d{k} g{k} b{k} b{k} sky130_fd_pr__pfet_01v8 w=1.0 l=0.15"]
    prints = [f"print i(Vd{k}) i(Vb{k})" for k in range(len(POINTS))]
    deck = "\n".join([f"* model_lib check {tag}", f'.lib "{lib}" {section}', ".temp 25", *body,
                      ".control", "op", *prints, ".endc", ".end"])
    rc, v = tools.ngspice_values(deck, tmp_path / tag, "op")
    keys = [(f"i(vd{k})", f"i(vb{k})") for k in range(len(POINTS))]
    assert rc == 0 and all(x in v for kk in keys for x in kk), f"ngspice failed: {tmp_path / tag}"
    return {k: (v[a], v[b]) for k, (a, b) in enumerate(keys)}


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_one_section_library_gives_the_kits_currents(tmp_path, section):
    cut = op_currents(tmp_path, tools.model_lib(section), section, f"cut_{section}")
    kit = op_currents(tmp_path, tools.KIT_MODEL_LIB, section, f"kit_{section}")
    assert any(abs(i) > 1e-6 for pair in kit.values() for i in pair)      # devices conduct
    for k in kit:
        for a, b in zip(cut[k], kit[k]):
            assert a == pytest.approx(b, rel=1e-9, abs=1e-18), (section, k, cut[k], kit[k])


def test_one_section_library_differs_between_corners(tmp_path):
    tt = op_currents(tmp_path, tools.model_lib("tt"), "tt", "tt")
    ss = op_currents(tmp_path, tools.model_lib("ss"), "ss", "ss")
    assert abs(ss[1][0]) < abs(tt[1][0])                                   # ss is slower


def test_unknown_section_is_one_clear_error():
    with pytest.raises(tools.ToolError, match=r"sky130.lib.spice: no complete section `.lib zz`"):
        tools.model_lib("zz")


# ------------------------------------------------ Magic must run with the kit's tech, or fail
def _li1_gap_gds(path, gap):
    """two li1 bars `gap` um apart (li.3: 0.17)"""
    import gdstk
    from ug130.template import LAYERS
    lib = gdstk.Library()
    c = lib.new_cell("li_gap")
    layer, dt = LAYERS["li1"]
    c.add(gdstk.rectangle((0, 0), (0.5, 2.0), layer=layer, datatype=dt))
    c.add(gdstk.rectangle((0.5 + gap, 0), (1.0 + gap, 2.0), layer=layer, datatype=dt))
    lib.write_gds(str(path))
    return path


def test_magic_with_kit_tech_sees_li3(tmp_path):
    """the layout of the tests below is dirty (li.3) and clean just past the rule"""
    n, det = tools.magic_drc(_li1_gap_gds(tmp_path / "dirty.gds", 0.165), "li_gap", tmp_path / "d")
    assert n > 0 and any("li.3" in k for k in det), det
    n, det = tools.magic_drc(_li1_gap_gds(tmp_path / "clean.gds", 0.17), "li_gap", tmp_path / "c")
    assert n == 0, det


def test_magic_missing_rcfile_fails(tmp_path, monkeypatch):
    rc = tmp_path / "nokit" / "libs.tech" / "magic" / "nokit.magicrc"
    monkeypatch.setattr(tools, "MAGICRC", rc)
    with pytest.raises(tools.ToolError, match=rf"^{rc}: missing \(the kit's Magic rc file\)$"):
        tools.magic_drc(_li1_gap_gds(tmp_path / "dirty.gds", 0.10), "li_gap", tmp_path / "w")


def test_magic_foreign_rcfile_fails(tmp_path, monkeypatch):
    """an rc file that loads no tech: Magic exits 0 with its "minimum" tech and would count 0 DRC
    boxes on the dirty layout; the wrapper must fail instead"""
    rc = tmp_path / "other.magicrc"
    rc.write_text("# loads no technology\n")
    monkeypatch.setattr(tools, "MAGICRC", rc)
    with pytest.raises(tools.ToolError, match=r"tech 'minimum' loaded, not 'sky130A'"):
        tools.magic_drc(_li1_gap_gds(tmp_path / "dirty.gds", 0.10), "li_gap", tmp_path / "w")


def test_magic_kit_rcfile_but_other_pdk_name_fails(tmp_path, monkeypatch):
    """$PDK names another kit than the rc file loads: a mismatch, not a pass"""
    monkeypatch.setattr(tools, "PDK", "nokit")
    with pytest.raises(tools.ToolError, match=r"tech 'sky130A' loaded, not 'nokit'"):
        tools.magic(f"gds read {_li1_gap_gds(tmp_path / 'x.gds', 0.2)}", tmp_path / "w", "x")


def test_magic_missing_tool_is_one_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolError, match=r"^magic: not found on PATH$"):
        tools.magic("", tmp_path / "w", "x")


# ------------------------------------------------ one thread per ngspice process
DECK = "* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho nthreads = $num_threads\n.endc\n.end\n"


def test_ngspice_values_runs_one_thread(tmp_path):
    rc, v = tools.ngspice_values(DECK, tmp_path, "t")
    assert rc == 0 and v.get("nthreads") == 1.0, v
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_ugsim_runs_one_thread(tmp_path):
    import sys
    sys.path.insert(0, str(tools.Path(__file__).resolve().parents[1] / "sim" / "extract"))
    import ugsim
    assert ugsim.run_ngspice(DECK, tmp_path, "t").get("nthreads") == 1.0


def test_sizing_runner_runs_one_thread(tmp_path):
    import sys
    sys.path.insert(0, str(tools.Path(__file__).resolve().parents[1] / "sim" / "sizing"))
    import spice
    assert spice.finish(spice.start("t", DECK, tmp_path), "t", tmp_path).get("nthreads") == 1.0


def test_kit_spinit_alone_sets_no_thread_count(tmp_path):
    """the reason for the line: without it ngspice-45 sets no num_threads (its default, 2 OpenMP
    threads, applies); so the check above can fail"""
    (tmp_path / ".spiceinit").write_text(tools.SPINIT.read_text())
    (tmp_path / "t.sp").write_text(DECK)
    r = tools.subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "nthreads = 1" not in r.stdout


def test_ngspice_started_only_by_tools():
    """every ngspice process goes through tools.ngspice_popen (which writes the .spiceinit)"""
    root = tools.Path(__file__).resolve().parents[1]
    hits = []
    for d in ("src", "sim", "flow"):
        for p in (root / d).rglob("*.py"):
            if p == root / "src" / "ug130" / "tools.py":
                continue
            t = p.read_text()
            if tools.re.search(r"""\[\s*["']ngspice["']""", t):
                hits.append(str(p.relative_to(root)))
    assert not hits, hits
