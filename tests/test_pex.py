"""Parasitic extraction counts each capacitance once (issue 13).

On the test structures of tests/cases/pex_structures.py (wires alone, a pair at minimum spacing, a
crossing) the R+C netlist's total per net equals the C-only extraction's within pex.RC_REL, and
both equal the hand computation from the kit's Magic tech file within pex.HAND_REL; the same per
net on three of our cells, with extresist's resistors kept.  The recipe the project used until
issue 13 must fail the same gate (it counts coupling twice)."""
import importlib.util
import re

import pytest

from needs import BUILD, HD_GDS, MAGIC_TECH, ROOT, need_magic, need_path
from ug130 import pex, tools

spec = importlib.util.spec_from_file_location("pex_structures", ROOT / "tests" / "cases" / "pex_structures.py")
ps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ps)

OLD = "extresist, ext2spice lvs"          # the recipe of ug130 until issue 13


@pytest.fixture(scope="module")
def structures(tmp_path_factory):
    need_magic()
    d = tmp_path_factory.mktemp("pex")
    return ps.write_gds(d / "structures.gds")


@pytest.fixture(scope="module")
def tech():
    return ps.TechCaps(need_path(MAGIC_TECH, "the kit's Magic tech file"))


def extract(gds, top, work):
    """(C-only totals, R+C totals, R+C netlist path) of TOP through tools.magic_extract."""
    rc = tools.magic_extract(gds, top, work, mode="rc")
    c_only = pex.net_caps(work / f"{top}.c.spice", top)
    return c_only, pex.net_caps(rc, top, set(c_only)), rc


def signal(totals):
    """The totals less the substrate's (it is every net's other plate)."""
    return {n: c for n, c in totals.items() if n not in ("VSUBS", "VNB")}


@pytest.mark.parametrize("name", sorted(ps.STRUCTURES))
def test_structure_rc_equals_c_only_and_hand(structures, tech, tmp_path, name):
    c_only, rc, _ = extract(structures, name, tmp_path)
    hand = ps.hand(name, tech)
    assert set(signal(c_only)) == set(hand), (name, sorted(c_only))
    assert not pex.mismatches(c_only, rc, pex.RC_REL), (name, pex.mismatches(c_only, rc, pex.RC_REL))
    assert not pex.mismatches(hand, signal(c_only), pex.HAND_REL), (name, c_only, hand)
    assert not pex.mismatches(hand, signal(rc), pex.HAND_REL), (name, rc, hand)


def test_structure_coupling_kept_as_coupling(structures, tmp_path):
    """The pair's coupling stays between the two nets (not moved to the substrate)."""
    _, _, rc = extract(structures, "met1_pair", tmp_path)
    c_only = tmp_path / "met1_pair.c.spice"

    def coupling(path):
        return sum(c for a, b, c in pex.capacitors(path, "met1_pair")
                   if {pex.net_of(a, {"A", "B", "VSUBS"}), pex.net_of(b, {"A", "B", "VSUBS"})} == {"A", "B"})
    assert coupling(c_only) > 5e-15                          # 100 um at 0.14 um: ~11 fF
    assert coupling(rc) == pytest.approx(coupling(c_only), rel=1e-6)


@pytest.mark.parametrize("top", ["met1_pair", "met1_x_li1"])
def test_old_recipe_fails_the_gate(structures, tmp_path, top):
    """The recipe of ug130 until issue 13 counts the coupling twice: the gate must see it."""
    need_magic()
    work = tmp_path / "ours"
    c_only, _, _ = extract(structures, top, work)
    old = pex.net_caps(ps.run_recipe(OLD, structures, top, tmp_path / "old"), top, set(c_only))
    bad = {n for n, _, _ in pex.mismatches(signal(c_only), signal(old), pex.RC_REL)}
    assert bad, (top, c_only, old)
    assert bad <= {"A", "B"}


@pytest.mark.parametrize("cell", ps.CELLS)
def test_cell_per_net(tmp_path, cell):
    gds = need_path(BUILD / "gds" / f"{cell}.gds", "make cells")
    need_magic()
    c_only, rc, path = extract(gds, cell, tmp_path)
    assert not pex.mismatches(c_only, rc, pex.RC_REL), pex.mismatches(c_only, rc, pex.RC_REL)
    # extresist's resistor network is kept whole, and every device of the C-only netlist
    _, body_r = pex.read_subckt(tmp_path / f"{cell}.rnet.spice", cell)
    _, body = pex.read_subckt(path, cell)
    _, body_c = pex.read_subckt(tmp_path / f"{cell}.c.spice", cell)
    def resistors(lines):
        return sorted((*sorted(ln.split()[1:3]), float(ln.split()[3])) for ln in lines if ln[0] in "Rr")
    res, res_r = resistors(body), resistors(body_r)  # from the .res.ext; a cell: ext2spice dropped none
    assert res and [r[:2] for r in res] == [r[:2] for r in res_r]
    assert [r[2] for r in res] == pytest.approx([r[2] for r in res_r], rel=1e-5, abs=1e-3)  # printed roundings
    def devices(lines):                              # renumbered in a sorted order
        return sorted(ln.split(None, 1)[1] for ln in lines if ln[0] in "Xx")
    assert devices(body) == devices(body_r)
    assert len([ln for ln in body if ln[0] in "Xx"]) == len([ln for ln in body_c if ln[0] in "Xx"])
    # and the old recipe, on the same cell, is off on the outputs
    old = pex.net_caps(ps.run_recipe(OLD, gds, cell, tmp_path / "old"), cell, set(c_only))
    assert pex.mismatches(c_only, old, pex.RC_REL)


# ---- the gates at their edges
@pytest.mark.parametrize("rel", [pex.RC_REL, pex.HAND_REL])
def test_gate_edges(rel):
    ref = {"A": 10e-15}
    for f, ok in ((1 + rel * 0.99, True), (1 - rel * 0.99, True), (1 + rel * 1.01, False), (1 - rel * 1.01, False)):
        assert (not pex.mismatches(ref, {"A": 10e-15 * f}, rel)) == ok, (rel, f)
    assert pex.mismatches(ref, {}, rel) == [("A", 10e-15, None)]                 # a net lost
    assert pex.mismatches(ref, {"A": 10e-15, "B": 1e-15}, rel) == [("B", None, 1e-15)]   # one made up


@pytest.mark.parametrize("k, ok", [(1 - pex.RC_REL * 0.99, True), (1 - pex.RC_REL * 1.01, False),
                                   (1 + pex.RC_REL * 0.99, True), (1 + pex.RC_REL * 1.01, False)])
def test_merge_gate(structures, tmp_path, monkeypatch, k, ok):
    """merge() refuses to write a netlist whose totals leave the C-only ones by more than
    RC_REL: subnode weights scaled by k (a spreading fault) scale every total by k."""
    tools.magic_extract(structures, "met1_pair", tmp_path, mode="rc")
    orig = pex._weights
    monkeypatch.setattr(pex, "_weights", lambda *a: [(n, w * k, xy) for n, w, xy in orig(*a)])
    args = (tmp_path / "met1_pair.c.spice", tmp_path / "met1_pair.rnet.spice", tmp_path / "met1_pair.res.ext",
            "met1_pair", tmp_path / "out.spice")
    if ok:
        assert pex.merge(*args)["A"] == pytest.approx(15.9e-15 * k, rel=0.01)
    else:
        with pytest.raises(pex.PexError, match="net .* against .* in the C-only netlist"):
            pex.merge(*args)


# ---- bad input: one line naming the file
def test_bad_inputs(structures, tmp_path):
    tools.magic_extract(structures, "met1_wire", tmp_path, mode="rc")
    c, r = tmp_path / "met1_wire.c.spice", tmp_path / "met1_wire.rnet.spice"
    res = tmp_path / "met1_wire.res.ext"
    with pytest.raises(pex.PexError, match=re.escape(str(tmp_path / "none.res.ext"))):
        pex.merge(c, r, tmp_path / "none.res.ext", "met1_wire", tmp_path / "o.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(pex.PexError, match="no complete .subckt met1_wire"):
        pex.merge(empty, r, res, "met1_wire", tmp_path / "o.spice")
    stray = tmp_path / "stray.spice"
    stray.write_text(r.read_text().replace(".ends", "X99 A Z VSUBS VSUBS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"))
    with pytest.raises(pex.PexError, match="node 'Z' belongs to no net"):
        pex.merge(c, stray, res, "met1_wire", tmp_path / "o.spice")
    badval = tmp_path / "badval.spice"
    badval.write_text(c.read_text().replace(".ends", "C99 A VSUBS 1x2\n.ends"))
    with pytest.raises(pex.PexError, match="not a SPICE value"):
        pex.net_caps(badval, "met1_wire")
    notech = tmp_path / "notech.tech"
    notech.write_text("extract\n style ngspice\nend\n")
    with pytest.raises(ValueError, match="no extract line for"):
        ps.TechCaps(notech)


def test_report_is_regenerated(tmp_path):
    """reports/pex.md is what `make pex` writes today."""
    for c in ps.CELLS:
        need_path(BUILD / "gds" / f"{c}.gds", "make cells")
    need_path(HD_GDS, "the kit's hd GDS")
    need_magic()
    out = tmp_path / "pex.md"
    ps.report(out)
    assert out.read_text() == need_path(ROOT / "reports" / "pex.md").read_text()


def test_flat_block_keeps_instance_pins(tmp_path):
    """A flattened hierarchy (what `make measure` extracts): each instance pin stays a name of its
    net (`<instance>.<pin>`, an `equiv` of the .ext), a top-level label names the net it is on,
    and the R+C netlist keeps the C-only totals (sim/block/measure.parse finds the cells so)."""
    import gdstk
    from ug130.template import LAYERS
    cell = "ug130_cml__cmos_inv_1"
    src = gdstk.read_gds(str(need_path(BUILD / "gds" / f"{cell}.gds", "make cells")))
    need_magic()
    top = gdstk.Cell("two_inv")
    top.add(gdstk.Reference(src[cell], (0, 0)), gdstk.Reference(src[cell], (10, 0)))
    l, d = LAYERS["met1.label"]
    top.add(gdstk.Label("VGND", (0.24, 0.0), layer=l, texttype=d))
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(src[cell], top)
    gds = tmp_path / "two_inv.gds"
    lib.write_gds(str(gds))
    rc = tools.magic_extract(gds, "two_inv", tmp_path / "x", mode="rc")
    spec = importlib.util.spec_from_file_location("measure", ROOT / "sim" / "block" / "measure.py")
    measure = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(measure)
    ports, insts, probe = measure.parse(rc, "two_inv", tmp_path / "x" / "two_inv.ext")
    assert sorted(insts) == [f"{cell}_0", f"{cell}_1"]
    for k, (c, pins) in insts.items():
        assert c == cell and {"A", "Y", "VPWR", "VGND"} <= set(pins), (k, pins)
        assert pins["A"] != pins["Y"] and pins["Y"] in probe
    # the top label names the net of the instance it lies on (the other instance is apart)
    assert sorted(pins["VGND"] == "VGND" for _, pins in insts.values()) == [False, True]
    assert insts[f"{cell}_0"][1]["A"] != insts[f"{cell}_1"][1]["A"]     # two nets, not one


def test_merge_refuses_a_broken_network(tmp_path):
    """A device terminal cut off its net's resistors (what ext2spice's own R netlist did to a
    flattened block's ground) is one error naming the net, not a floating node in simulation."""
    cell = "ug130_cml__cmos_inv_1"
    gds = need_path(BUILD / "gds" / f"{cell}.gds", "make cells")
    need_magic()
    tools.magic_extract(gds, cell, tmp_path, mode="rc")
    res = tmp_path / f"{cell}.res.ext"
    lines = res.read_text().splitlines()
    cut = [ln for ln in lines if ln.startswith("resist") and '"VGND.t0"' in ln]
    assert cut, "no resistor to VGND.t0 in the cell's .res.ext"
    broken = tmp_path / "broken.res.ext"
    broken.write_text("\n".join(ln for ln in lines if ln not in cut) + "\n")
    args = (tmp_path / f"{cell}.c.spice", tmp_path / f"{cell}.rnet.spice")
    pex.merge(*args, res, cell, tmp_path / "ok.spice", tmp_path / f"{cell}.ext")
    with pytest.raises(pex.PexError, match="net VGND falls apart into 2 pieces"):
        pex.merge(*args, broken, cell, tmp_path / "bad.spice", tmp_path / f"{cell}.ext")
    # the one piece merge joins: the substrate's own subnodes (extresist does not model the
    # substrate's tie through the taps); here the body node cut off the VNB port
    assert 'substrate "VNB"' in (tmp_path / f"{cell}.ext").read_text()
    body = [ln for ln in lines if ln.startswith("resist") and '"VNB.t0"' in ln]
    assert body
    cut_body = tmp_path / "body.res.ext"
    cut_body.write_text("\n".join(ln for ln in lines if ln not in body) + "\n")
    got = pex.merge(*args, cut_body, cell, tmp_path / "joined.spice", tmp_path / f"{cell}.ext")
    assert not pex.mismatches(pex.net_caps(args[0], cell), got, pex.RC_REL)
    text = (tmp_path / "joined.spice").read_text()
    assert "VNB.t0" not in text and "VNB.t0" in (tmp_path / "ok.spice").read_text()


def test_one_layout_one_netlist(tmp_path):
    """Magic writes its elements (and sums some values) in an order that changes from run to run;
    the R+C netlist must not (its simulation would move in the last printed digits): three
    extractions of one cell give one text."""
    cell = "ug130_cml__dsll_inv_1"
    gds = need_path(BUILD / "gds" / f"{cell}.gds", "make cells")
    need_magic()
    texts = {tools.magic_extract(gds, cell, tmp_path / str(k), mode="rc").read_text() for k in range(3)}
    assert len(texts) == 1
