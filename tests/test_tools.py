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
