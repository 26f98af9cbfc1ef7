"""reports/cells.md: our CMOS support cells beside the kit's sky130_fd_sc_hd and sky130_fd_sc_hs
cells of the same function (issue 5, Comparison).

  python sim/char/compare.py reports/cells.md

ours and hd are measured the same way in one ngspice run at tt (1.8 V, 25 C): both Magic R+C
extracted from their GDS with the same commands (ug130.tools.magic_extract, mode rc), the same
linear input ramp, load, supply and measures as sim/char/char.py.  sky130_fd_sc_hs has no SPICE
netlist in this install (only GDS, LEF and Liberty); its delay and leakage are read from its tt
Liberty at the same slew and load, and its layout is not simulated."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "extract"))
import char  # noqa: E402
import libcheck  # noqa: E402
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402

import os  # noqa: E402
HD_GDS = ugsim.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
HD_LIB = ugsim.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HS_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hs" / "lib" / \
    "sky130_fd_sc_hs__tt_025C_1v80.lib"
FUNCS = [("inv_1", "A", "Y"), ("inv_2", "A", "Y"), ("buf_1", "A", "X"), ("buf_2", "A", "X")]
SLEW, LOAD = 0.1, 0.01      # ns (20-80 %), pF
WORK = ugsim.BUILD / "compare"


def hd_extract(name):
    import gdstk
    from ug130 import tools
    WORK.mkdir(parents=True, exist_ok=True)
    lib = gdstk.read_gds(str(HD_GDS))
    cells = {c.name: c for c in lib.cells}
    out = {}
    for n in name:
        c = cells.get(n)
        if c is None:
            raise SimError(f"{HD_GDS}: no cell {n}")
        g = gdstk.Library(unit=lib.unit, precision=lib.precision)
        g.add(c, *c.dependencies(True))
        gds = WORK / f"{n}.gds"
        g.write_gds(str(gds))
        out[n] = tools.magic_extract(gds, n, WORK / n, mode="rc")
    return out


def cell_block(lib_path, cell):
    """The text of one cell group of a (large) Liberty file, without parsing the whole file."""
    text = Path(lib_path).read_text()
    i = text.find(f'cell ("{cell}")')
    if i < 0:
        raise SimError(f"{lib_path}: no cell {cell}")
    depth, j = 0, text.index("{", i)
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1], text
    raise SimError(f"{lib_path}: unterminated cell {cell}")


def lib_values(lib_path, cell, pin, out):
    block, whole = cell_block(lib_path, cell)
    unit = re.search(r'leakage_power_unit\s*:\s*"?([^";]+)', whole)
    tmp = WORK / f"{cell}.lib"
    tmp.write_text('library ("x") {\n' + block + "\n}\n")
    tb = libcheck.tables(tmp)[cell]
    d = [libcheck.interp(tb[(pin, out, k)], SLEW, LOAD) for k in ("cell_rise", "cell_fall")]
    area = float(re.search(r"\barea\s*:\s*([0-9.]+)", block).group(1))
    leak = float(re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", block).group(1))
    return dict(delay=sum(d) / 2, area=area, leak_nw=leak, leak_unit=unit.group(1) if unit else "?")


def measure(cells_netlists):
    """One ngspice run: every cell (ours and hd) at (SLEW, LOAD) and its leakage per input state."""
    V = 1.8
    corner = ugsim.load_desc()["corner"]["tt"]
    deck = char.CharDeck("tt", corner)
    plan = {}
    for cell, (net, pin, out, unate) in cells_netlists.items():
        deck.include(cell, net)
        tag = re.sub(r"\W", "_", cell.replace("sky130_fd_sc_", "k").replace("ug130_cml__", "u")).lower()
        m = deck.point(cell, pin, {}, out, unate, SLEW, LOAD, tag, [pin], [out])
        lk = [deck.static(cell, (b,), [pin], [out], f"{tag}_s{b}") for b in (0, 1)]
        plan[cell] = (m, lk)
    vals = ugsim.run_ngspice(deck.text(), WORK, "compare_tt")
    where = WORK / "compare_tt.log"
    res = {}
    for cell, (m, lk) in plan.items():
        d, e = [], []
        for mm in m.values():
            g = ugsim.need(vals, [mm["delay"], mm["energy"]], where)
            d.append(g[mm["delay"]] * 1e9)
            e.append(-g[mm["energy"]] * V * 1e15)
        leak = [ugsim.need(vals, [n], where)[n] * 1e9 for n in lk]
        res[cell] = dict(delay=sum(d) / 2, energy_fj=sum(e) / 2, leak_nw=sum(leak) / 2)
    return res


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: compare.py OUT.md", file=sys.stderr)
        return 2
    try:
        hd = hd_extract([f"sky130_fd_sc_hd__{f}" for f, _, _ in FUNCS])
        nets = {}
        for f, pin, out in FUNCS:
            unate = "negative_unate" if f.startswith("inv") else "positive_unate"
            nets[f"ug130_cml__cmos_{f}"] = (ugsim.ext_path(f"ug130_cml__cmos_{f}"), pin, out, unate)
            nets[f"sky130_fd_sc_hd__{f}"] = (hd[f"sky130_fd_sc_hd__{f}"], pin, out, unate)
        sim = measure(nets)
        ours_area = char.cell_areas([f"ug130_cml__cmos_{f}" for f, _, _ in FUNCS])
        rows = []
        for f, pin, out in FUNCS:
            u, k = f"ug130_cml__cmos_{f}", f"sky130_fd_sc_hd__{f}"
            hdl = lib_values(HD_LIB, k, pin, out)
            hsl = lib_values(HS_LIB, f"sky130_fd_sc_hs__{f}", pin, out)
            rows.append((f, sim[u], ours_area[u], sim[k], hdl, hsl))
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    L = ["# Our CMOS cells beside sky130_fd_sc_hd and sky130_fd_sc_hs", "",
         "Regenerated by `make cells-compare` (sim/char/compare.py). tt models, 1.8 V, 25 C; input slew "
         f"{SLEW} ns (20-80 %, linear ramp), load {LOAD} pF.", "",
         "- **ours** and **hd (sim)**: both Magic R+C extracted from their GDS with the same commands and "
         "simulated in one ngspice run. Delay = mean of the rising and falling 50-50 % delays; energy = "
         "mean energy drawn from VPWR per output transition, load included; static = mean VDD x I(VPWR) "
         "over both input states.",
         "- **hd (lib)** and **hs (lib)**: the kit's own tt Liberty interpolated at the same slew and "
         "load (hs has no SPICE netlist here, so it is not simulated; its NMOS are low-Vt). Leakage in "
         "each file's leakage_power_unit.", "",
         "| function | cell | delay (ns) | energy/transition (fJ) | static (nW) | area (um2) |",
         "|---|---|---|---|---|---|"]
    for f, us, ua, ks, hdl, hsl in rows:
        L.append(f"| {f} | ours ug130_cml__cmos_{f} | {us['delay']:.4f} | {us['energy_fj']:.2f} | "
                 f"{us['leak_nw']:.4g} | {ua:.4f} |")
        L.append(f"| {f} | hd (sim) sky130_fd_sc_hd__{f} | {ks['delay']:.4f} | {ks['energy_fj']:.2f} | "
                 f"{ks['leak_nw']:.4g} | {hdl['area']:.4f} |")
        L.append(f"| {f} | hd (lib) | {hdl['delay']:.4f} | - | {hdl['leak_nw']:.4g} {hdl['leak_unit']} | "
                 f"{hdl['area']:.4f} |")
        L.append(f"| {f} | hs (lib) sky130_fd_sc_hs__{f} | {hsl['delay']:.4f} | - | "
                 f"{hsl['leak_nw']:.4g} {hsl['leak_unit']} | {hsl['area']:.4f} |")
    L += ["", "Tie, decap, fill and tap cells are not compared here: they have no delay, and the kit's "
          "tie is one two-output cell (conb_1)."]
    Path(argv[0]).write_text("\n".join(L) + "\n")
    print(f"compare: wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
