"""Extracted-netlist electrical test (issue 5): the report of `make sim`, and damaged copies that
must be caught.  Needs `make sim` (TEST_DEPS) to have extracted every cell into build/extract/."""
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from needs import need_icarus, need_ngspice, need_path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "extract"))
import electrical  # noqa: E402
import ugsim  # noqa: E402

CSV = ROOT / "reports" / "electrical.csv"
DESC = ugsim.load_desc()
CELLS = ugsim.library_cells()
CORNERS = list(DESC["corner"])
HEADER = "cell,corner,vectors,mismatches,min_swing_mv,stated_swing_mv"


def rows():
    need_path(CSV, "make sim")
    return list(csv.DictReader(CSV.open()))


@pytest.fixture(scope="module")
def extracted():
    """What electrical.build_deck reads: every cell's extracted netlist (`make sim`) and Icarus
    (the expected outputs come from the Verilog models)."""
    need_icarus()
    for c in CELLS:
        need_path(ugsim.ext_path(c), "extracted netlist: make sim")


@pytest.fixture(scope="module")
def sim_kit(extracted):
    """What electrical.simulate runs besides: ngspice with the kit's spinit and models."""
    need_ngspice()


def test_csv_header_exact():
    assert need_path(CSV, "make sim").read_text().splitlines()[0] == HEADER


def test_every_cell_every_corner_passes():
    got = {(r["cell"], r["corner"]): r for r in rows()}
    assert set(got) == {(c, k) for c in CELLS for k in CORNERS}
    for (cell, corner), r in got.items():
        assert int(r["vectors"]) > 0, (cell, corner)
        assert int(r["mismatches"]) == 0, f"{cell} at {corner}: see reports/electrical.md"


def test_logic_vectors_cover_every_combination_and_swing():
    for r in rows():
        cd = DESC["cell"][r["cell"]]
        if cd["kind"] == "bias":
            assert float(r["min_swing_mv"]) >= float(r["stated_swing_mv"]) > 0
            continue
        if cd["kind"] != "logic":
            assert r["min_swing_mv"] == "" and r["stated_swing_mv"] == ""
            continue
        n = len(ugsim.logical_inputs(r["cell"], cd))
        if "sequence" in cd:                              # a sequential cell: its own sequence
            assert int(r["vectors"]) == len(cd["sequence"])
            assert {tuple(v) for v in cd["sequence"]} == set(ugsim.sequence(n))
        else:
            assert int(r["vectors"]) == 2 ** (n + 1) - 1     # every combination up, then back down
        vdd = DESC["corner"][r["corner"]]["vdd"]
        fam = DESC["family"][cd["family"]]
        assert float(r["stated_swing_mv"]) == pytest.approx(1000 * electrical.stated_swing(fam, vdd))
        assert float(r["min_swing_mv"]) >= float(r["stated_swing_mv"])


def test_differential_stated_swing_is_the_sizing_target():
    """FSCL: |X - X_N| >= 0.8 x design.swing_target (tech/sizing.toml), not a fraction of VDD."""
    fam = DESC["family"]["fscl"]
    assert fam["differential"] and fam["stated_swing_of"] == "design.swing_target"
    target = ugsim.sizing_value("design.swing_target")
    for r in rows():
        if DESC["cell"][r["cell"]].get("family") == "fscl" and r["stated_swing_mv"]:
            assert float(r["stated_swing_mv"]) == pytest.approx(800 * target)


def test_every_fscl_cell_is_biased_by_the_extracted_bias_cell(tmp_path, extracted):
    """The deck of a differential cell holds an extracted fscl_bias_1 fed by Iref and no ideal
    source on a bias net; its inputs come from extracted fscl_in_1 -> fscl_buf_1 drivers."""
    cell = "ug130_cml__fscl_and2_1"
    d = electrical.build_deck(DESC, "tt", [cell], {}, tmp_path)
    text = "\n".join(d.body)
    iref = ugsim.sizing_value("bias.iref_ua")
    assert re.search(rf"^I\S+ vdd (\S+_vbn) dc {iref * 1e-6:g}$", text, re.M)
    assert text.count(" ug130_cml__fscl_bias_1") == 1
    assert not re.search(r"^V\S* \S*_vb[np] ", text, re.M)
    assert text.count(" ug130_cml__fscl_in_1") == 2 and text.count(" ug130_cml__fscl_buf_1") == 3


def test_latch_sequence_exercises_transparent_and_hold():
    """The latch's sequence (over [D, CLK]) changes one input per vector; D toggles while CLK = 1
    (Q follows, by the Icarus model) and while CLK = 0 with Q held at 1 and at 0."""
    need_icarus()
    cell = "ug130_cml__fscl_latch_1"
    cd = DESC["cell"][cell]
    assert ugsim.logical_inputs(cell, cd) == ["D", "CLK"]
    seq = ugsim.cell_sequence(cell, cd)
    assert seq[0][1] == 1                                  # starts transparent: a defined state
    assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in zip(seq, seq[1:]))
    q = [o["Q"] for o in ugsim.icarus_outputs(cell, cd, seq, ROOT / "build" / "test_el")]
    trans_d = {d for (d, c) in seq if c == 1}
    assert trans_d == {0, 1} and all(qq == d for (d, c), qq in zip(seq, q) if c == 1)
    held = {}
    for (d, c), qq in zip(seq, q):
        if c == 0:
            held.setdefault(qq, set()).add(d)
    assert held == {0: {0, 1}, 1: {0, 1}}, held            # both held values, D toggling under each


def test_dsll_bench_uses_the_vref_cell_and_gates(tmp_path, extracted):
    """dsll_inv_1: VREF from ONE extracted library cell dsll_vref_1 fed by VBP of ONE extracted
    fscl_bias_1 (Iref into VBN), no ideal source on VREF and no bench-only generator; every DSLL
    gate of the bench (driver, cell, load) on that VREF; driven and loaded by extracted dsll_inv_1."""
    cell = "ug130_cml__dsll_inv_1"
    fam = DESC["family"]["dsll"]
    assert fam["vref_gen"] == "ug130_cml__dsll_vref_1"
    assert DESC["cell"][fam["vref_gen"]]["kind"] == "vref"
    assert not (ROOT / "sim" / "extract" / "vref_gen.spice.in").exists()
    d = electrical.build_deck(DESC, "tt", [cell], {}, tmp_path)
    text = "\n".join(d.body)
    vref = re.findall(r"^X\S+ .* ug130_cml__dsll_vref_1$", text, re.M)
    assert len(vref) == 1, vref
    ports = ugsim.subckt_ports(ugsim.ext_path("ug130_cml__dsll_vref_1"), "ug130_cml__dsll_vref_1")
    nets = dict(zip(ports, vref[0].split()[1:-1]))
    assert nets["VBP"].endswith("_vbp") and nets["VREF"].endswith("_vref")
    assert nets["VPWR"] == nets["VPB"] == "vdd" and nets["VGND"] == nets["VNB"] == "0"
    iref = ugsim.sizing_value("bias.iref_ua")
    m = re.search(r"^X\S+ (.*) ug130_cml__fscl_bias_1$", text, re.M)
    bports = ugsim.subckt_ports(ugsim.ext_path("ug130_cml__fscl_bias_1"), "ug130_cml__fscl_bias_1")
    bnets = dict(zip(bports, m.group(1).split()))
    assert bnets["VBP"] == nets["VBP"]
    assert re.search(rf"^I\S+ vdd {bnets['VBN']} dc {iref * 1e-6:g}$", text, re.M)
    assert text.count(" ug130_cml__fscl_bias_1") == 1 and text.count(" ug130_cml__dsll_inv_1") == 3
    gports = ugsim.subckt_ports(ugsim.ext_path(cell), cell)
    for ln in re.findall(r"^X\S+ .* ug130_cml__dsll_inv_1$", text, re.M):
        assert dict(zip(gports, ln.split()[1:-1]))["VREF"] == nets["VREF"], ln
    assert not re.search(r"^[VIBE]\S* \S*_vref ", text, re.M)
    assert not re.search(r"\bvref_gen\b", text) and not any("vref_gen" in i for i in d.includes)
    assert any("ug130_cml__dsll_vref_1.rc.spice" in i for i in d.includes)


def test_dsll_levels_are_checked_per_rail():
    """A pair with the right sign but a rail outside the stated DSLL levels is a mismatch."""
    fam = DESC["family"]["dsll"]
    assert (fam["high_min_v"], fam["low_max_v"]) == (0.9, 0.18)
    assert electrical.stated_swing(fam, 1.8) == pytest.approx(0.72)

    class D:
        vdd, cn = 1.8, "tt"
    cd = DESC["cell"]["ug130_cml__dsll_inv_1"]
    for x, xn, bad in ((1.0, 0.0, 0), (0.6, 0.0, 1), (1.0, 0.3, 1)):
        D.plan = {"c": dict(kind="logic", seq=[(0,)], inputs=["A"], outputs=["X"],
                            expect=[{"X": 1}], samples=[{"X": ["mx", "mxn"]}], fam=fam,
                            pairs=cd["pairs"], period=8e-9)}
        r = electrical.check(D, {"mx": x, "mxn": xn}, "test")["c"]
        assert r["mismatches"] == bad, (x, xn, r)


def test_bad_sequence_is_one_clear_error():
    with pytest.raises(ugsim.SimError, match=r"cells.toml: cell ug130_cml__fscl_latch_1: `sequence`"):
        ugsim.cell_sequence("ug130_cml__fscl_latch_1", {**DESC["cell"]["ug130_cml__fscl_latch_1"],
                                                         "sequence": [[0, 1, 1]]})


def test_sequence_is_exhaustive():
    seq = ugsim.sequence(2)
    assert set(seq) == {(0, 0), (0, 1), (1, 0), (1, 1)} and seq[0] == seq[-1] == (0, 0)


def test_icarus_model_is_used():
    need_icarus()
    cd = DESC["cell"]["ug130_cml__cmos_inv_1"]
    out = ugsim.icarus_outputs("ug130_cml__cmos_inv_1", cd, [(0,), (1,)], ROOT / "build" / "test_el")
    assert out == [{"Y": 1}, {"Y": 0}]


# ---------------------------------------------------------------- damaged copies
def _damage(cell, tmp, edit):
    src = ugsim.ext_path(cell)
    text = src.read_text()
    new = edit(text)
    assert new != text, f"damage of {cell} changed nothing"
    dst = tmp / f"{cell}.rc.spice"
    dst.write_text(new)
    return dst


def _cut_inner_node(text):
    """Open the wire between the first stage's drains and the second stage's gates of the buffer:
    the resistor between the two parts of the inner node a_*.n0 - a_*.n1 becomes 1 Tohm."""
    m = re.search(r"^(R\d+ (a_\w+)\.n0 \2\.n1) \S+$", text, re.M)
    assert m, "buffer inner node resistor not found"
    return text.replace(m.group(0), m.group(1) + " 1e12")


def _buf_as_inv(_):
    """A layout of the wrong function: the buffer's extracted body under the inverter's name."""
    t = ugsim.ext_path("ug130_cml__cmos_buf_1").read_text()
    return t.replace("ug130_cml__cmos_buf_1", "ug130_cml__cmos_inv_1").replace(" X", " Y")


def _open_tie_source(text):
    """The tie's pull-up no longer reaches VPWR (1 Tohm in the VPWR strap)."""
    m = re.search(r"^(R\d+ VPWR VPWR\.t0) \S+$", text, re.M)
    assert m
    return text.replace(m.group(0), m.group(1) + " 1e12")


def _drop_decap_pmos(text):
    return "\n".join(ln for ln in text.splitlines()
                     if not (ln.startswith("X") and "pfet_01v8" in ln)) + "\n"


def _short_fill(text):
    return text.replace(".ends", "R_short VPWR VGND 1e6\n.ends")


def _swap_a_pair(text):
    """The true and complement inputs of the asymmetric fscl_and2_1 swapped in the layout: every
    net A / A.* of the extracted body becomes A_N / A_N.* and back (the ports keep their order,
    so the bench's A now reaches the devices that A_N drove)."""
    swap = {"A": "A_N", "A_N": "A"}

    def tok(t):
        b, dot, rest = t.partition(".")
        return swap[b] + dot + rest if b in swap else t
    out = []
    for ln in text.splitlines():
        if ln and not ln.startswith((".", "*", "+")):
            ln = " ".join(tok(t) for t in ln.split())
        out.append(ln)
    return "\n".join(out) + "\n"


def _cut_fscl_inner(text):
    """Cut the inner node between and2's lower (B) pair and its upper (A) pair: the drains of the
    B-gated devices that do not touch the tail go to a floating net."""
    lines = text.splitlines()
    base = lambda n: n.split(".")[0]
    tail = {base(t) for ln in lines if ln.startswith("X") and " VBN." in ln for t in ln.split()[1:4:2]}
    out = []
    for ln in lines:
        w = ln.split()
        if ln.startswith("X") and len(w) > 5 and base(w[2]) == "B":
            for k in (1, 3):
                if w[k].startswith("a_") and base(w[k]) not in tail:
                    w[k] = "cut_node"
            ln = " ".join(w)
        out.append(ln)
    return "\n".join(out) + "\n"


def _cut_latch_hold(text):
    """The latch's cross-coupled hold pair loses its tail: the terminal of the CLK_N-gated device
    that is not the tail node (T0) goes to a floating net, so nothing holds Q while CLK = 0."""
    lines = text.splitlines()
    base = lambda n: n.split(".")[0]
    tail = {base(t) for ln in lines if ln.startswith("X") and " VBN." in ln for t in ln.split()[1:4:2]}
    out, n = [], 0
    for ln in lines:
        w = ln.split()
        if ln.startswith("X") and len(w) > 5 and base(w[2]) == "CLK_N":
            for k in (1, 3):
                if w[k].startswith("a_") and base(w[k]) not in tail:
                    w[k], n = "cut_node", n + 1
            ln = " ".join(w)
        out.append(ln)
    assert n, "latch hold-pair node not found"
    return "\n".join(out) + "\n"


def _vref_divider_node(text):
    """The divider output VM of the extracted dsll_vref_1: the net on the clamp replica (the
    VREF-gated NMOS) that is not VREF."""
    base = lambda n: n.split(".")[0]
    vm = {base(t) for ln in text.splitlines() if ln.startswith("X") and "nfet_01v8" in ln
          and base(ln.split()[2]) == "VREF" for t in (ln.split()[1], ln.split()[3])} - {"VREF"}
    assert len(vm) == 1, f"divider node of dsll_vref_1 not found: {vm}"
    return vm.pop()


def _short_vref_divider(text):
    """The divider output VM shorted to VGND (1 ohm): VREF falls to one clamp VGS."""
    vm = _vref_divider_node(text)
    node = re.search(rf"(?<!\S){vm}\.\w+", text).group(0)
    return text.replace(".ends", f"R_dmg {node} VGND 1\n.ends")


def _cut_vref_divider(text):
    """The clamp replica cut from the divider: its VM terminals go to a floating net, so the PMOS
    source pulls VREF to VDD (only 31 mV tt / 12 mV ss above the clean VREF)."""
    vm, base, n, out = _vref_divider_node(text), (lambda t: t.split(".")[0]), 0, []
    for ln in text.splitlines():
        w = ln.split()
        if ln.startswith("X") and "nfet_01v8" in ln and base(w[2]) == "VREF":
            for k in (1, 3):
                if base(w[k]) == vm:
                    w[k], n = "cut_node", n + 1
            ln = " ".join(w)
        out.append(ln)
    assert n == 2, n
    return "\n".join(out) + "\n"


DAMAGES = {
    "hold pair cut (fscl_latch_1)": ("ug130_cml__fscl_latch_1", _cut_latch_hold),
    "A/A_N swapped (fscl_and2_1)": ("ug130_cml__fscl_and2_1", _swap_a_pair),
    "inner node cut (fscl_and2_1)": ("ug130_cml__fscl_and2_1", _cut_fscl_inner),
    "inner node cut (cmos_buf_1)": ("ug130_cml__cmos_buf_1", _cut_inner_node),
    "wrong function (cmos_inv_1 drawn as a buffer)": ("ug130_cml__cmos_inv_1", _buf_as_inv),
    "tie pull-up open (cmos_tiehi_1)": ("ug130_cml__cmos_tiehi_1", _open_tie_source),
    "decap PMOS missing (decap_6)": ("ug130_cml__decap_6", _drop_decap_pmos),
    "1 Mohm VPWR-VGND in fill_4": ("ug130_cml__fill_4", _short_fill),
    "divider output shorted to VGND (dsll_vref_1)": ("ug130_cml__dsll_vref_1", _short_vref_divider),
    "divider cut from the clamp replica (dsll_vref_1)": ("ug130_cml__dsll_vref_1", _cut_vref_divider),
}


@pytest.fixture(scope="module")
def damaged(tmp_path_factory, sim_kit):
    def one(item):
        label, (cell, edit) = item
        tmp = tmp_path_factory.mktemp(re.sub(r"\W+", "_", label))
        net = _damage(cell, tmp, edit)
        res = electrical.simulate([cell], ["tt"], netlists={cell: net}, workdir=tmp / "run")
        return label, res[(cell, "tt")]
    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(one, DAMAGES.items()))


@pytest.mark.parametrize("label", list(DAMAGES))
def test_damaged_copy_is_caught(damaged, label):
    r = damaged[label]
    assert r["mismatches"] > 0, f"{label} was not caught: {r}"
    # the failure names the corner and the measured levels
    assert r["failures"] and all("corner tt" in f for f in r["failures"])
    assert all(re.search(r"\d\.\d+ (V|fF|nA)|\d+(\.\d+)? nA", f) for f in r["failures"]), r["failures"]


def test_vector_is_named_on_logic_failure(damaged):
    f = damaged["inner node cut (cmos_buf_1)"]["failures"]
    assert any("vector A=" in x and "Verilog" in x for x in f), f


def test_differential_failure_names_vector_and_pair(damaged):
    f = damaged["A/A_N swapped (fscl_and2_1)"]["failures"]
    assert any("vector A=" in x and "B=" in x and "X=" in x and "corner tt" in x for x in f), f


def test_vref_failure_names_cell_corner_and_level(damaged):
    """The damaged reference cell fails its VREF checks with the cell, the corner and the measured
    VREF (and the schematic's) in the line; the short also fails the window and the loaded gates."""
    cell = "ug130_cml__dsll_vref_1"
    pat = re.compile(rf"^{cell} corner tt: VREF (\d\.\d{{3}}) V")
    for label in ("divider output shorted to VGND (dsll_vref_1)",
                  "divider cut from the clamp replica (dsll_vref_1)"):
        f = damaged[label]["failures"]
        assert any(pat.match(x) and "(schematic)" in x and "mV >" in x for x in f), (label, f)
    f = damaged["divider output shorted to VGND (dsll_vref_1)"]["failures"]
    assert any(pat.match(x) and "outside" in x for x in f), f
    assert any("vector A=0" in x for x in f) and any("vector A=1" in x for x in f), f


def test_vref_cut_caught_at_ss_and_clean_cell_passes(tmp_path, sim_kit):
    """At ss the cut moves VREF by only ~12 mV: still caught; the clean extracted cell passes both
    corners with the same bench."""
    cell = "ug130_cml__dsll_vref_1"
    net = _damage(cell, tmp_path, _cut_vref_divider)
    with ThreadPoolExecutor(2) as ex:
        bad = ex.submit(electrical.simulate, [cell], ["ss"], {cell: net}, tmp_path / "bad")
        good = ex.submit(electrical.simulate, [cell], ["tt", "ss"], None, tmp_path / "good")
        bad, good = bad.result(), good.result()
    r = bad[(cell, "ss")]
    assert r["mismatches"] > 0 and any(x.startswith(f"{cell} corner ss: VREF ") for x in r["failures"]), r
    for k in ("tt", "ss"):
        assert good[(cell, k)]["mismatches"] == 0, good[(cell, k)]["failures"]
        assert good[(cell, k)]["vectors"] == 4


def test_missing_netlist_is_one_clear_error(tmp_path):
    with pytest.raises(ugsim.SimError, match=r"no extracted netlist"):
        electrical.simulate(["ug130_cml__cmos_inv_2"], ["tt"],
                            netlists={"ug130_cml__cmos_inv_2": tmp_path / "none.spice"},
                            workdir=tmp_path)
