"""Test structures for the parasitic extraction (issue 13), their capacitance by hand, and the
extraction recipes tried.

  python tests/cases/pex_structures.py gds OUT.gds     the structures, one top cell each
  python tests/cases/pex_structures.py report OUT.md   every structure and three cells through
                                                        each recipe (make pex -> reports/pex.md)

Structures (wires alone over the substrate, no device; each net one port at its left end):
  li1_wire    one li1 wire, 100 x 0.17 um
  met1_wire   one met1 wire, 100 x 0.14 um
  met1_pair   two met1 wires, 100 x 0.14 um, at the minimum spacing 0.14 um (m1.2)
  met1_x_li1  a met1 wire, 100 x 0.14 um, crossing a li1 wire, 0.17 x 10.14 um, at its middle

The hand computation uses the coefficients of the kit's Magic tech file (sky130A.tech, extract
section; `TechCaps` reads them and the line each stands on, and reports/pex.md cites the lines):
  area to substrate          area x defaultareacap
  fringe to substrate        edge length x defaultperimeter, on an edge with a same-layer shape
                             at distance s in front of it only the part reaching the substrate
                             before it: x (2/pi) atan(m s), m = 0.02 x defaultareacap (Magic's
                             fringe shielding, extract/ExtCouple.c)
  sidewall coupling          facing length x defaultsidewall / (s + offset)
  crossing (met1 over li1)   overlap area x defaultoverlap (met1 on li1) + met1's edges over li1
                             x defaultsideoverlap (met1 -> li1) + li1's edges under met1 x
                             defaultsideoverlap (li1 -> met1); met1's overlap area is not to the
                             substrate.  The crossing's share of the two wires' substrate fringe
                             is not taken off (0.6 um of 220 um of edge).
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

L = 100.0            # wire length, um
W_LI, W_M1 = 0.17, 0.14          # minimum widths (li.1, m1.1)
S_M1 = 0.14                      # minimum met1 spacing (m1.2)
LI_X = (L / 2 - W_LI / 2, -5.0, L / 2 + W_LI / 2, 5.14)    # the crossing li1 wire
PIN = 0.14                       # port square at the left end of each wire

# name -> [(net, layer, (x0, y0, x1, y1))]
STRUCTURES = {
    "li1_wire": [("A", "li1", (0, 0, L, W_LI))],
    "met1_wire": [("A", "met1", (0, 0, L, W_M1))],
    "met1_pair": [("A", "met1", (0, 0, L, W_M1)), ("B", "met1", (0, W_M1 + S_M1, L, 2 * W_M1 + S_M1))],
    "met1_x_li1": [("A", "met1", (0, 0, L, W_M1)), ("B", "li1", LI_X)],
}


def write_gds(path):
    import gdstk
    from ug130.template import LAYERS
    lib = gdstk.Library("ug130_pex_structures", unit=1e-6, precision=1e-9)
    for name, shapes in STRUCTURES.items():
        c = lib.new_cell(name)
        for net, layer, (x0, y0, x1, y1) in shapes:
            l, d = LAYERS[layer]
            c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))
            l, d = LAYERS[layer + ".pin"]
            p = min(PIN, x1 - x0, y1 - y0)
            c.add(gdstk.rectangle((x0, y0), (x0 + p, y0 + p), layer=l, datatype=d))
            l, d = LAYERS[layer + ".label"]
            c.add(gdstk.Label(net, (x0 + p / 2, y0 + p / 2), layer=l, texttype=d))
    lib.write_gds(str(path))
    return Path(path)


class TechCaps:
    """The capacitance coefficients of the kit's Magic tech file, aF/um^2 and aF/um, with the
    line (1-based) each was read from."""
    KEYS = {
        "li_area": ("defaultareacap", "allli locali"),
        "li_perim": ("defaultperimeter", "allli locali"),
        "li_side": ("defaultsidewall", "allli locali"),
        "m1_area": ("defaultareacap", "allm1 metal1"),
        "m1_perim": ("defaultperimeter", "allm1 metal1"),
        "m1_side": ("defaultsidewall", "allm1 metal1"),
        "m1_li_overlap": ("defaultoverlap", "allm1 metal1 allli locali"),
        "m1_li_sideoverlap": ("defaultsideoverlap", "allm1 metal1 allli locali"),
        "li_m1_sideoverlap": ("defaultsideoverlap", "allli locali allm1 metal1"),
    }

    def __init__(self, path):
        self.path = Path(path)
        self.value, self.line = {}, {}
        lines = self.path.read_text().splitlines()
        inside = False
        for k, ln in enumerate(lines, 1):
            w = ln.split()
            if w[:1] == ["extract"]:
                inside = True
            elif inside and w[:1] == ["end"]:
                break
            if not inside or not w:
                continue
            for key, (kw, types) in self.KEYS.items():
                tw = types.split()
                if key in self.value or w[0] != kw or w[1:1 + len(tw)] != tw:
                    continue
                nums = w[1 + len(tw):]
                if kw in ("defaultoverlap", "defaultsideoverlap") and len(nums) != 1:
                    continue
                self.value[key] = tuple(float(x) for x in nums) if kw == "defaultsidewall" else float(nums[0])
                self.line[key] = k
        missing = sorted(set(self.KEYS) - set(self.value))
        if missing:
            raise ValueError(f"{self.path}: no extract line for {', '.join(missing)}")


def _shield(cap_area, s):
    """The part of an edge's fringe that reaches the substrate with a same-layer shape at s um."""
    return 2 / math.pi * math.atan(0.02 * cap_area * s)


def hand(name, tc):
    """{net: farads} of a structure by hand (module docstring); coupling counted at both nets."""
    v = tc.value
    aF = 1e-18
    if name == "li1_wire":
        return {"A": (L * W_LI * v["li_area"] + 2 * (L + W_LI) * v["li_perim"]) * aF}
    if name == "met1_wire":
        return {"A": (L * W_M1 * v["m1_area"] + 2 * (L + W_M1) * v["m1_perim"]) * aF}
    if name == "met1_pair":
        side, off = v["m1_side"]
        ground = (L * W_M1 * v["m1_area"] + (L + 2 * W_M1) * v["m1_perim"]
                  + L * v["m1_perim"] * _shield(v["m1_area"], S_M1))
        couple = L * side / (S_M1 + off)
        return {"A": (ground + couple) * aF, "B": (ground + couple) * aF}
    if name == "met1_x_li1":
        x0, y0, x1, y1 = LI_X
        ov = W_LI * W_M1
        cross = ov * v["m1_li_overlap"] + 2 * W_LI * v["m1_li_sideoverlap"] + 2 * W_M1 * v["li_m1_sideoverlap"]
        a = (L * W_M1 - ov) * v["m1_area"] + 2 * (L + W_M1) * v["m1_perim"] + cross
        b = (x1 - x0) * (y1 - y0) * v["li_area"] + 2 * ((x1 - x0) + (y1 - y0)) * v["li_perim"] + cross
        return {"A": a * aF, "B": b * aF}
    raise KeyError(name)


# ------------------------------------------------------------------ the recipes tried
# Each is the Magic Tcl after `gds read; load TOP; select top cell`; {ext} the extraction folder,
# {out} the netlist.  The project's recipe is ug130.tools.magic_extract(mode="rc").
_EXTRESIST = """extract path {{ext}}
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice path {{ext}}
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
{hier}
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {{out}}"""
RECIPES = {
    # the project's R+C recipe until issue 13
    "extresist, ext2spice lvs": _EXTRESIST.format(hier="ext2spice lvs"),
    # the same with hierarchical output off
    "extresist, hierarchy off": _EXTRESIST.format(hier="ext2spice hierarchy off"),
    # Magic's maintainer's full R-C recipe: flat cell, `extract do resistance`, no ext2sim
    "flat, extract do resistance": """flatten ug130_flat
load ug130_flat
cellname delete {top} -noprompt
cellname rename ug130_flat {top}
select top cell
extract path {ext}
extract do local
extract do unique
extract do resistance
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice path {ext}
ext2spice lvs
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {out}""",
}


def run_recipe(recipe, gds, top, workdir):
    """Run one of RECIPES on TOP of GDS; returns the netlist path."""
    from ug130 import tools
    workdir = Path(workdir).resolve()
    ext = workdir / "ext"
    ext.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{top}.spice"
    script = f"gds read {Path(gds).resolve()}\nload {top}\nselect top cell\n" + \
        RECIPES[recipe].format(ext=ext, out=out, top=top)
    tools.magic(script, workdir, re.sub(r"\W+", "_", recipe))
    if not out.exists():
        raise tools.ToolError(f"recipe {recipe!r} wrote no netlist for {top} ({out})")
    return out


CELLS = ["ug130_cml__fscl_buf_1", "ug130_cml__fscl_and2_1", "ug130_cml__cmos_inv_1"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1"]      # from the kit's hd GDS, in the report only


def report(out):
    """reports/pex.md: per net, the C-only total, the project's R+C total, the other recipes'
    totals, and (structures) the hand computation."""
    from ug130 import pex, tools
    work = ROOT / "build" / "pex"
    (work / "structures").mkdir(parents=True, exist_ok=True)
    gds = write_gds(work / "structures" / "structures.gds")
    tc = TechCaps(tools.TECHDIR / "magic" / f"{tools.PDK}.tech")
    rows = []
    hd_gds = tools.PDK_ROOT / tools.PDK / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    cases = [(name, gds) for name in STRUCTURES] + [(c, ROOT / "build" / "gds" / f"{c}.gds") for c in CELLS] \
        + [(c, hd_gds) for c in KIT_CELLS]
    for top, g in cases:
        tools.need_file(g, "layout (run make cells)")
        w = work / top
        rc = tools.magic_extract(g, top, w / "rc", mode="rc")
        c_only = pex.net_caps(w / "rc" / f"{top}.c.spice", top)
        nets = set(c_only)
        ours = pex.net_caps(rc, top, nets)
        alt = {r: pex.net_caps(run_recipe(r, g, top, w / re.sub(r"\W+", "_", r)), top, nets, strict=False)
               for r in RECIPES}
        h = hand(top, tc) if top in STRUCTURES else {}
        show = sorted(h) if h else [n for n in sorted(nets) if not n.startswith(("VNB", "VSUBS", "VPB"))]
        for n in show:
            rows.append((top, n, c_only.get(n, 0.0), ours.get(n, 0.0), h.get(n),
                         [alt[r].get(n, 0.0) for r in RECIPES]))
    cite = ", ".join(f"`{k}` {tc.value[k]} (line {tc.line[k]})" for k in TechCaps.KEYS)
    L_ = ["# Parasitic extraction: each capacitance once",
          "",
          "Regenerated by `make pex` (tests/cases/pex_structures.py report). Total capacitance per "
          "net in fF (every capacitor at both its nets, subnodes folded into their net). "
          "`C-only`: Magic's flat extraction with every capacitor (`ext2spice cthresh 0`). "
          "`R+C (ours)`: `ug130.tools.magic_extract(mode=\"rc\")`, `extresist`'s resistor network with "
          "the C-only capacitors spread over its subnodes (src/ug130/pex.py). `hand`: the structure "
          "by hand from the coefficients of the kit's Magic tech file "
          f"(`{tc.path.name}`: {cite}; formulas in tests/cases/pex_structures.py). The other columns "
          "are the recipes tried (tests/cases/pex_structures.py RECIPES): the project's R+C recipe "
          "until issue 13 (`extresist`, `ext2spice lvs`), the same with `ext2spice hierarchy off`, "
          "and the maintainer's full R-C recipe (flat, `extract do resistance`). Substrate and well "
          "nets of the cells are left out of the table. The earlier recipe doubles the coupling of "
          "the nets `extresist` keeps by name (the ports) and drops the substrate capacitance of "
          "the nets it splits and renames (internal nets such as `a_27_47#` of the kit's hd buf_1, "
          "the last rows): our cells' outputs were too slow and the kit's two-stage cells too fast "
          "under it.",
          "",
          "| structure or cell | net | C-only | R+C (ours) | hand | " + " | ".join(RECIPES) + " |",
          "|---|---|---|---|---|" + "---|" * len(RECIPES)]
    for top, n, c, r, h, a in rows:
        hs = "" if h is None else f"{h * 1e15:.3f}"
        L_.append(f"| {top} | {n} | {c * 1e15:.3f} | {r * 1e15:.3f} | {hs} | "
                  + " | ".join(f"{x * 1e15:.3f} ({(x / c - 1) * 100:+.0f} %)" if c else f"{x * 1e15:.3f}"
                               for x in a) + " |")
    Path(out).write_text("\n".join(L_) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("gds", "report"):
        sys.exit("usage: pex_structures.py gds OUT.gds | report OUT.md")
    from ug130 import pex, tools
    try:
        write_gds(sys.argv[2]) if sys.argv[1] == "gds" else report(sys.argv[2])
    except (tools.ToolError, pex.PexError, ValueError, OSError) as e:
        sys.exit(f"error: {e}")
