"""Liberty checks for the tests and make targets.

  python sim/char/libcheck.py compare A.lib B.lib    same text but for numbers within tolerance
  python sim/char/libcheck.py audit LIB...            per file: output transitions beyond the pin's
                                                      max_transition, negative internal power tables
  python sim/char/libcheck.py resim CORNER LIB        one arc per cell re-simulated, within 10 %
                                                      (dual-rail cells too: the first arc of the
                                                      true output, at the slew measured when the
                                                      pair comes from driver cells)

Tolerance for `compare`: ngspice is bit-stable on one machine and build, but its adaptive time
step and BSIM4 OpenMP evaluation may differ in the last digits across hosts; numbers may differ by
REL_TOL relative (or ABS_TOL absolute for values near zero). Every non-numeric token must be equal."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "extract"))
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402
from ug130.tools import ToolError  # noqa: E402  (src/ is on the path through ugsim)

REL_TOL = 0.01
ABS_TOL = 1e-6
NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# The arc re-simulated per cell: off the table grid on both axes, so the table is interpolated.
RESIM_SLEW = 0.2        # ns (between 0.122 and 0.282)
RESIM_LOAD = 0.015      # pF (between 0.0095 and 0.0254)
RESIM_TOL = 0.10


def compare(a, b):
    """List of differences (empty when equal within tolerance)."""
    ta, tb = Path(a).read_text(), Path(b).read_text()
    la, lb = ta.splitlines(), tb.splitlines()
    if len(la) != len(lb):
        return [f"{a} has {len(la)} lines, {b} has {len(lb)}"]
    diffs = []
    for n, (x, y) in enumerate(zip(la, lb), 1):
        if x == y:
            continue
        if NUM.sub("#", x) != NUM.sub("#", y):
            diffs.append(f"line {n}: text differs: {x.strip()!r} vs {y.strip()!r}")
            continue
        for u, v in zip(NUM.findall(x), NUM.findall(y)):
            fu, fv = float(u), float(v)
            if abs(fu - fv) > max(ABS_TOL, REL_TOL * max(abs(fu), abs(fv))):
                diffs.append(f"line {n}: {u} vs {v} beyond {REL_TOL:.0%}: {x.strip()[:60]}")
                break
    return diffs


def _floats(s):
    return [float(x) for x in str(s).replace("\\", "").replace('"', "").split(",") if x.strip()]


def tables(lib_path):
    """{cell: {(related_pin, output, table name): (index_1, index_2, rows)}} via liberty-parser."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(lib_path).read_text())
    except Exception as e:  # parser errors have many types
        raise SimError(f"{lib_path}: cannot parse Liberty ({str(e).splitlines()[0] if str(e) else e})")
    out = {}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        d = out.setdefault(cname, {})
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            for t in pin.get_groups("timing"):
                rp = str(t["related_pin"]).strip('"')
                for g in t.groups:
                    if g.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        d[(rp, pname, g.group_name)] = table_of(g)
    return out


def table_of(g):
    """(index_1, index_2, rows) of one liberty-parser table group."""
    i1 = _floats(g["index_1"][0] if isinstance(g["index_1"], list) else g["index_1"])
    i2 = _floats(g["index_2"][0] if isinstance(g["index_2"], list) else g["index_2"])
    return i1, i2, [_floats(r) for r in g["values"]]


def interp(tbl, x, y):
    """Bilinear interpolation (extrapolation at the edges), as STA tools do."""
    i1, i2, rows = tbl

    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    a = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * fy
    b = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * fy
    return a + (b - a) * fx


def resim(corner, cells=None, netlists=None, workdir=None):
    """Simulate every characterised cell's first arc at (RESIM_SLEW, RESIM_LOAD) on the extracted
    netlist. Returns {cell: (pin, out, {'cell_rise': ns, 'cell_fall': ns})}."""
    import char
    wd = Path(workdir or ugsim.BUILD / "char" / f"resim_{corner}")
    deck, info = char.run(corner, cells=cells, netlists=netlists, workdir=wd,
                          points=[(RESIM_SLEW, RESIM_LOAD)])
    res = {}
    for cell, ci in info.items():
        for o, od in ci["outs"].items():
            if od["arcs"]:
                a = od["arcs"][0]
                r = a["res"][(RESIM_SLEW, RESIM_LOAD)]
                d = {"cell_rise": r["rise"]["delay"], "cell_fall": r["fall"]["delay"]}
                if a.get("drive") in ("driver", "gate"):
                    # a pair driven by the family's driver cells (char.RESIM_DRIVE_CAP shaping,
                    # off the table's grid): the table is read at the slew measured at the pins
                    res[cell] = (a["pin"], o, d, {"cell_rise": r["rise"]["slew"], "cell_fall": r["fall"]["slew"]})
                else:
                    res[cell] = (a["pin"], o, d)
                break
    return res


def check_resim(lib_path, sims):
    """Failures (strings) where a table value is off the simulated delay by more than 10 %."""
    tb = tables(lib_path)
    fails = []
    for cell, sim_arc in sims.items():
        pin, out, d = sim_arc[:3]
        slews = sim_arc[3] if len(sim_arc) > 3 else {}
        for name, sim in d.items():
            slew = slews.get(name, RESIM_SLEW)
            key = (pin, out, name)
            if cell not in tb or key not in tb[cell]:
                fails.append(f"{lib_path}: {cell}: no {name} table for {pin}->{out}")
                continue
            t = interp(tb[cell][key], slew, RESIM_LOAD)
            if abs(t - sim) > RESIM_TOL * sim:
                fails.append(f"{lib_path}: {cell} {pin}->{out} {name} at slew {slew:.4g} ns, load "
                             f"{RESIM_LOAD} pF: table {t:.4f} ns, extracted netlist {sim:.4f} ns "
                             f"({(t - sim) / sim:+.1%}, limit {RESIM_TOL:.0%})")
    return fails


def _parse(lib_path):
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(lib_path).read_text())
    except Exception as e:  # parser errors have many types
        raise SimError(f"{lib_path}: cannot parse Liberty ({str(e).splitlines()[0] if str(e) else e})")
    return {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}


def constraints(lib_path):
    """{cell: {(pin, related_pin, timing_type, 'rise'|'fall'): (clk slew, d slew, value)}}."""
    out = {}
    for cname, cell in _parse(lib_path).items():
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            for t in pin.get_groups("timing"):
                names = [a.name for a in t.attributes]
                tt = str(t["timing_type"]) if "timing_type" in names else ""
                if not tt.startswith(("setup_", "hold_")):
                    continue
                rp = str(t["related_pin"]).strip('"')
                for g in t.groups:
                    if g.group_name in ("rise_constraint", "fall_constraint"):
                        i1 = _floats(g["index_1"][0] if isinstance(g["index_1"], list) else g["index_1"])
                        i2 = _floats(g["index_2"][0] if isinstance(g["index_2"], list) else g["index_2"])
                        v = [_floats(r) for r in g["values"]]
                        out.setdefault(cname, {})[(pname, rp, tt, g.group_name[:4])] = (i1[0], i2[0], v[0][0])
    return out


def check_latch(lib_path, cell, d, d_n, clk, clk_n, q):
    """Failures (strings) of the latch's setup/hold at its closing edge (CLK falling, CLK_N
    rising), against bounds from the cell's physics, not from the values:
      - every group present (D and D_N; setup/hold; CLK and CLK_N), finite;
      - setup + hold >= 0: at one offset Q cannot both take the new value and keep the old;
      - hold <= the CLK slew: once the closing edge has ended (its 0-100 % ramp is 1/0.6 of the
        20-80 % slew, half of it after the crossing) the input pair is off and D cannot reach Q;
      - setup <= D->Q delay + CLK slew: D that has passed to Q (the transparent delay, from this
        file's D->Q table at the same D slew) before the clock starts to close is not pushed out;
      - D_N's rise = D's fall (and vice versa), CLK_N's values = CLK's."""
    import math
    cons = constraints(lib_path).get(cell, {})
    tb = tables(lib_path).get(cell, {})
    fails = []
    want = {(p, r, f"{c}_{k}", e) for p in (d, d_n) for r, k in ((clk, "falling"), (clk_n, "rising"))
            for c in ("setup", "hold") for e in ("rise", "fall")}
    miss = sorted(want - set(cons))
    if miss:
        return [f"{lib_path}: {cell}: no constraint {m[2]} {m[3]} on {m[0]} related to {m[1]}" for m in miss]
    for key, (cs, ds, v) in cons.items():
        if not math.isfinite(v) or cs <= 0 or ds <= 0:
            fails.append(f"{lib_path}: {cell}: {key}: value {v}, slews {cs} {ds}")
    for e in ("rise", "fall"):
        s = cons[(d, clk, "setup_falling", e)]
        h = cons[(d, clk, "hold_falling", e)]
        cs, ds = s[0], s[1]
        tq = max(interp(tb[(d, q, n)], ds, 0.0005) for n in ("cell_rise", "cell_fall"))
        if s[2] + h[2] < 0:
            fails.append(f"{lib_path}: {cell}: D {e}: setup {s[2]:.4g} + hold {h[2]:.4g} ns < 0")
        if h[2] > cs:
            fails.append(f"{lib_path}: {cell}: D {e}: hold {h[2]:.4g} ns beyond the CLK slew {cs:.4g} ns")
        if s[2] > tq + cs:
            fails.append(f"{lib_path}: {cell}: D {e}: setup {s[2]:.4g} ns beyond D->Q {tq:.4g} + "
                         f"CLK slew {cs:.4g} ns")
        o = "fall" if e == "rise" else "rise"
        for c in ("setup", "hold"):
            ref = cons[(d, clk, f"{c}_falling", e)]
            for k2 in ((d_n, clk, f"{c}_falling", o), (d, clk_n, f"{c}_rising", e), (d_n, clk_n, f"{c}_rising", o)):
                if cons[k2] != ref:
                    fails.append(f"{lib_path}: {cell}: {k2} = {cons[k2]}, not D {e} {c} {ref}")
    return fails


def bias_caps(lib_path, pins):
    """{(cell, pin): capacitance or None} of the given {cell: [pins]} (bias pins, fo1's input)."""
    cells = _parse(lib_path)
    out = {}
    for cell, ps in pins.items():
        got = {str(p.args[0]).strip('"'): p for p in cells[cell].get_groups("pin")} if cell in cells else {}
        for p in ps:
            g = got.get(p)
            names = [a.name for a in g.attributes] if g is not None else []
            out[(cell, p)] = float(g["capacitance"]) if "capacitance" in names else None
    return out


def _attr(group, name):
    return group[name] if name in [a.name for a in group.attributes] else None


def audit(lib_path):
    """Two figures of reports/unmet.md, read from one Liberty file:
    'over': [(cell, pin, largest rise/fall_transition table value, the pin's max_transition)] for
    every output whose tables pass its limit (the pin's own, else default_max_transition);
    'power': {'rise_power'|'fall_power': (tables holding a value < 0, tables)}."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(Path(lib_path).read_text())
    except Exception as e:  # parser errors have many types
        raise SimError(f"{lib_path}: cannot parse Liberty ({str(e).splitlines()[0] if str(e) else e})")
    dmt = _attr(lib, "default_max_transition")
    over, power = [], {"rise_power": [0, 0], "fall_power": [0, 0]}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            lim = _attr(pin, "max_transition")
            lim = dmt if lim is None else lim
            lim = None if lim is None else float(lim)
            worst = max((max(max(r) for r in table_of(g)[2]) for t in pin.get_groups("timing")
                         for g in t.groups if g.group_name in ("rise_transition", "fall_transition")),
                        default=None)
            if worst is not None and (lim is None or worst > lim):
                over.append((cname, str(pin.args[0]).strip('"'), worst, lim))
            for ip in pin.get_groups("internal_power"):
                for g in ip.groups:
                    if g.group_name in power:
                        power[g.group_name][1] += 1
                        power[g.group_name][0] += min(min(_floats(r)) for r in g["values"]) < 0
    return {"over": over, "power": {k: tuple(v) for k, v in power.items()}}


FO1_ROUNDS = 50         # fixed-point steps of the FO1 slew (a count, not a tolerance)


def fo1(lib_path, cell, pin, out):
    """Fan-out-of-one delay of `cell` pin -> out read from its own Liberty: the load is the cell's
    own `pin` capacitance, the input slew its own output transition at that load (iterated
    FO1_ROUNDS times from 0.2 ns).  Returns (load pF, slew ns, cell_rise ns, cell_fall ns)."""
    cap = bias_caps(lib_path, {cell: [pin]})[(cell, pin)]
    t = tables(lib_path).get(cell, {})
    need = [(pin, out, k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    if cap is None or any(k not in t for k in need):
        raise SimError(f"{lib_path}: no capacitance of {cell} {pin} or no {pin} -> {out} tables")
    slew = 0.2
    for _ in range(FO1_ROUNDS):
        slew = (interp(t[need[2]], slew, cap) + interp(t[need[3]], slew, cap)) / 2
    return cap, slew, interp(t[need[0]], slew, cap), interp(t[need[1]], slew, cap)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "compare":
            for p in argv[1:]:
                if not Path(p).exists():
                    raise SimError(f"{p}: no such Liberty file")
            d = compare(argv[1], argv[2])
            for x in d[:20]:
                print(x, file=sys.stderr)
            return 1 if d else 0
        if len(argv) >= 2 and argv[0] == "audit":
            for p in argv[1:]:
                a = audit(p)
                cells = sorted({o[0] for o in a["over"]})
                print(f"{p}: {len(cells)} cells with an output transition beyond its max_transition")
                for c, pin, w, lim in a["over"]:
                    print(f"  {c} {pin}: largest transition {w:.4g} ns, max_transition {lim} ns")
                for k, (n, tot) in a["power"].items():
                    print(f"{p}: {n} of {tot} {k} tables hold a negative value")
            return 0
        if len(argv) == 5 and argv[0] == "fo1":
            cap, slew, r, f = fo1(*argv[1:])
            print(f"{argv[1]}: {argv[2]} {argv[3]}->{argv[4]} FO1: load {cap * 1e3:.3f} fF, slew "
                  f"{slew:.4f} ns, cell_rise {r:.4f} ns, cell_fall {f:.4f} ns, mean {(r + f) / 2:.4f} ns")
            return 0
        if len(argv) == 3 and argv[0] == "resim":
            if not Path(argv[2]).exists():
                raise SimError(f"{argv[2]}: no such Liberty file")
            ugsim.need_tools(ngspice=True, icarus=True)     # before any deck is built
            f = check_resim(argv[2], resim(argv[1]))
            for x in f:
                print(x, file=sys.stderr)
            return 1 if f else 0
    except (SimError, ToolError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("usage: libcheck.py compare A.lib B.lib | audit LIB... | resim CORNER LIB | fo1 LIB CELL PIN OUT", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
