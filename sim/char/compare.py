"""reports/cells.md: our cells beside the kit's sky130_fd_sc_hd and sky130_fd_sc_hs cells of the
same function (issue 5, Comparison).

  python sim/char/compare.py reports/cells.md

One slew and load for every row (SLEW, LOAD), tt models, 1.8 V, 25 C; one invocation simulates
every row, one ngspice deck per function holding that function's rows (ours, hd, hs), so the
cells compared with each other share one simulation (same options, same time steps):
- every cell (ours, hd, hs) is Magic R+C extracted from its GDS with the same commands
  (ug130.tools.magic_extract, mode rc): ours from build/gds, hd from the kit's GDS, hs from the
  sky130hs platform's GDS in $FLOW_HOME (read in place; extraction under build/compare/);
- single-ended CMOS cells (ours, hd, hs): a linear input ramp of SLEW (20-80 %), LOAD on the
  output, the other inputs at a sensitising value (sim/char/char.py CharDeck.point);
- our dual-rail cells (FSCL, CVSL, DSLL): driven as in the Liberty benches (char.DiffDeck):
  a CVSL pair by complementary linear ramps of SLEW; an FSCL pair by its extracted
  fscl_in_1 -> fscl_buf_1 chain, a DSLL pair by its extracted dsll_inv_1 (one bias mirror, one
  VREF cell), with a shaping capacitor on each driver output; such an edge's slew cannot be
  set, only measured at the cell's pins, so the run holds SHAPE[family] shaping caps whose
  measured slews bracket SLEW and the row is read between the two bracketing points (linear in
  the measured slew, per edge; both slews are printed). LOAD on each pin of the output pair.
Delay = mean of the rising and falling 50-50 % delays (for a pair: at the crossing of X and X_N);
energy per transition = supply energy per output transition (CMOS: all of it, load included;
dual-rail: above the static current, which is the static power column); static = VDD x I(VPWR),
mean over the two states of the switching input (the side inputs as for the arc).
The kit's own tt Liberty values at the same slew and load, and our tt Liberty's, are printed
beside the simulated rows as a cross-check."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "extract"))
import char  # noqa: E402
import libcheck  # noqa: E402
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402
from ug130 import tools  # noqa: E402  (src/ is on the path through ugsim)

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KITS = {    # name: (GDS, tt Liberty), read in place
    "hd": (ugsim.PDK_ROOT / ugsim.PDK / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds",
           ugsim.PDK_ROOT / ugsim.PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    "hs": (FLOW_HOME / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds",
           FLOW_HOME / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"),
}
OUR_LIB = ugsim.ROOT / "lib" / "ug130_cml__tt_025C_1v80.lib"
SLEW, LOAD = 1.0, 0.01      # ns (20-80 %), pF
WORK = ugsim.BUILD / "compare"
P = "ug130_cml__"
LIB_NOTE = 0.05      # a row's Liberty delay this far from its simulation is listed below the table
# Shaping caps (pF on each driver output) per input family: their measured slews at the cell's
# pins bracket SLEW at tt (measured: fscl_buf_1 0.82 / 1.14 / 1.49 ns at 0 / 0.01 / 0.02 pF,
# fscl_and2_1 0.93 / 1.26 ns at 0.01 / 0.02; dsll_inv_1 0.80 ns at 0.05 pF).  A row whose
# measured slews do not bracket SLEW is an error, never an extrapolation.
SHAPE = {"fscl": [0.0, 0.01, 0.02], "dsll": [0.05, 0.07, 0.09]}

# function, kit cell suffix, kit arc (pin, out, side inputs, sense), ours [(cell, pin, out)]
# (one arc each: the first input to the output, the other inputs at a sensitising value).
FUNCS = [
    ("inv", "inv_1", ("A", "Y", {}, "negative_unate"),
     [(P + "cmos_inv_1", "A", "Y"), (P + "fscl_buf_1", "A", "X_N"), (P + "cvsl_inv_1", "A", "X"),
      (P + "dsll_inv_1", "A", "X")]),
    ("buf", "buf_1", ("A", "X", {}, "positive_unate"),
     [(P + "cmos_buf_1", "A", "X"), (P + "fscl_buf_1", "A", "X")]),
    ("and2", "and2_1", ("A", "X", {"B": 1}, "positive_unate"), [(P + "fscl_and2_1", "A", "X")]),
    ("or2", "or2_1", ("A", "X", {"B": 0}, "positive_unate"), [(P + "fscl_or2_1", "A", "X")]),
    ("xor2", "xor2_1", ("A", "X", {"B": 0}, "positive_unate"),
     [(P + "fscl_xor2_1", "A", "X"), (P + "cvsl_xor2_1", "A", "X")]),
    ("mux2", "mux2_1", ("A0", "X", {"A1": 0, "S": 0}, "positive_unate"), [(P + "fscl_mux2_1", "A0", "X")]),
    ("latch (D->Q, transparent)", "dlxtp_1", ("D", "Q", {"GATE": 1}, "positive_unate"),
     [(P + "fscl_latch_1", "D", "Q")]),
    ("full adder carry (A->CO)", "fa_1", ("A", "COUT", {"B": 1, "CIN": 0}, "positive_unate"),
     [(P + "fscl_facarry_1", "A", "CO")]),
    ("full adder sum (A->S)", "fa_1", ("A", "SUM", {"B": 0, "CIN": 0}, "positive_unate"),
     [(P + "fscl_fasum_1", "A", "S")]),
]


def kit_extract(kit, names):
    """Magic R+C extraction of kit cells from the kit library's GDS (one small GDS per cell)."""
    import gdstk
    from ug130 import tools
    gds_path = KITS[kit][0]
    work = WORK / kit
    work.mkdir(parents=True, exist_ok=True)
    try:
        lib = gdstk.read_gds(str(gds_path))
    except Exception as e:      # gdstk raises plain RuntimeError/OSError
        raise SimError(f"{gds_path}: cannot read layout ({e})")
    cells = {c.name: c for c in lib.cells}
    out = {}
    for n in names:
        c = cells.get(n)
        if c is None:
            raise SimError(f"{gds_path}: no cell {n}")
        g = gdstk.Library(unit=lib.unit, precision=lib.precision)
        g.add(c, *c.dependencies(True))
        gds = work / f"{n}.gds"
        g.write_gds(str(gds))
        try:
            out[n] = tools.magic_extract(gds, n, work / n, mode="rc")
        except tools.ToolError as e:
            raise SimError(f"{gds}: {e}")
    return out


def cell_block(lib_path, cell):
    """The text of one cell group of a (large) Liberty file, without parsing the whole file."""
    text = Path(lib_path).read_text()
    m = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text)
    if not m:
        raise SimError(f"{lib_path}: no cell {cell}")
    i = m.start()
    j = text.index("{", i)
    depth = 0
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1], text
    raise SimError(f"{lib_path}: unterminated cell {cell}")


def _when_holds(when, side):
    """Does a Liberty `when` ("(!B&CIN)", "A0&!A1") hold for the side inputs?  None if it names
    a pin that side does not set (a form this reader does not know: only & and !)."""
    terms = when.strip().strip('"').strip("()").split("&")
    for t in terms:
        t = t.strip()
        neg = t.startswith("!")
        n = t.lstrip("!")
        if n not in side or "|" in t:
            return None
        if bool(side[n]) == neg:
            return False
    return True


def arc_tables(lib_path, cell, pin, out, side, unate):
    """{table name: (index_1, index_2, rows)} of the one combinational timing group of out from
    pin that the simulated arc is: where a kit file has several (one per side-input state, or one
    per sense), the group whose `when` holds for side, else the one of the arc's sense."""
    from liberty.parser import parse_liberty
    block, _ = cell_block(lib_path, cell)
    lib = parse_liberty('library ("x") {\n' + block + "\n}\n")
    groups = []
    for c in lib.get_groups("cell"):
        for p in c.get_groups("pin"):
            if str(p.args[0]).strip('"') != out:
                continue
            for t in p.get_groups("timing"):
                ttype = str(t.get("timing_type") or "combinational").strip('"')
                if str(t["related_pin"]).strip('"') == pin and ttype == "combinational":
                    groups.append(t)
    if len(groups) > 1 and any(t.get("when") is not None for t in groups):
        groups = [t for t in groups if t.get("when") is None or _when_holds(str(t["when"]), side)]
    if len(groups) > 1:
        groups = [t for t in groups if str(t.get("timing_sense")).strip('"') == unate]
    if len(groups) != 1:
        raise SimError(f"{lib_path}: {cell}: {len(groups)} timing groups {pin} -> {out} for "
                       f"{side or 'no side inputs'} ({unate})")
    res = {}
    for g in groups[0].groups:
        if g.group_name in ("cell_rise", "cell_fall"):
            res[g.group_name] = libcheck.table_of(g)
    return res


def lib_values(lib_path, cell, pin, out, side, unate):
    """The Liberty delay (mean of cell_rise and cell_fall at SLEW, LOAD) and area."""
    block, _ = cell_block(lib_path, cell)
    tb = arc_tables(lib_path, cell, pin, out, side, unate)
    if set(tb) != {"cell_rise", "cell_fall"}:
        raise SimError(f"{lib_path}: {cell}: arc {pin} -> {out} lacks cell_rise or cell_fall")
    d = [libcheck.interp(tb[k], SLEW, LOAD) for k in ("cell_rise", "cell_fall")]
    area = float(re.search(r"\barea\s*:\s*([0-9.]+)", block).group(1))
    lo = max(tb[k][0][0] for k in tb)
    hi = min(tb[k][0][-1] for k in tb)
    return dict(delay=sum(d) / 2, area=area, extrap=None if lo <= SLEW <= hi else (lo, hi))


def ugsim_outs(netlist, cell, ins):
    """Signal ports of an extracted cell that are not inputs or supplies: its outputs."""
    return [p for p in ugsim.subckt_ports(netlist, cell) if p not in ins and p not in ugsim.RAILS]



def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: compare.py OUT.md", file=sys.stderr)
        return 2
    try:
        if not OUR_LIB.exists():
            raise SimError(f"{OUR_LIB}: no Liberty file (run make lib-liberty)")
        # the kits' files and every tool, before any extraction or simulation
        for kit, (gds, lib) in KITS.items():
            tools.need_file(lib, f"{kit} tt Liberty")
            tools.need_file(gds, f"{kit} library GDS")
        ugsim.need_tools(ngspice=True, icarus=True, magic=True)
        jobs = char.char_jobs()
        have = {str(m) for m in re.findall(r'cell \("(\w+)"\)', OUR_LIB.read_text())}
        missing = [c for _, _, _, o in FUNCS for c, _, _ in o if c not in have]
        if missing:
            raise SimError(f"{OUR_LIB}: no cell {missing[0]}")
        nets = {kit: kit_extract(kit, sorted({f"sky130_fd_sc_{kit}__{k}" for _, k, _, _ in FUNCS}))
                for kit in KITS}
        groups = []
        for f, k, (pin, out, side, unate), ours in FUNCS:
            cmos, diff = {}, {}
            for kit in KITS:
                kc = f"sky130_fd_sc_{kit}__{k}"
                cmos[f"{kc}|{out}"] = (nets[kit][kc], pin, out, side, unate)
            for cell, opin, oout in ours:
                if "__cmos_" in cell:
                    cmos[cell] = (ugsim.ext_path(cell), opin, oout, {}, unate)
                else:
                    diff[f"{cell}|{opin}|{oout}"] = (cell, opin, oout)
            groups.append((re.sub(r"\W+", "_", f.split(" (")[0]), cmos, diff))
        # one ngspice deck per function: its rows (ours, hd, hs) in one simulation, the decks
        # CHAR_JOBS at a time (one deck of every row ran over 15 min: its time steps are all rows' union)
        with ThreadPoolExecutor(jobs) as ex:
            parts = list(ex.map(lambda g: measure(*g), groups))
        sim = {}
        for (name, _, _), part in zip(groups, parts):
            for key, v in part.items():
                sim[f"{name}|{key}"] = v
        ours_area = char.cell_areas(sorted({c for _, _, _, o in FUNCS for c, _, _ in o}))
        rows = []
        for f, k, (pin, out, side, unate), ours in FUNCS:
            g = re.sub(r"\W+", "_", f.split(" (")[0])
            for cell, opin, oout in ours:
                key = g + "|" + (cell if "__cmos_" in cell else f"{cell}|{opin}|{oout}")
                lv = lib_values(OUR_LIB, cell, opin, oout, side, unate)
                rows.append((f, f"ours {cell} {opin}->{oout}", dict(sim[key], area=ours_area[cell],
                                                                    lib_delay=lv["delay"], lib_extrap=lv["extrap"])))
            for kit, (_, klib) in KITS.items():
                kc = f"sky130_fd_sc_{kit}__{k}"
                lv = lib_values(klib, kc, pin, out, side, unate)
                rows.append((f, f"{kit} {kc} {pin}->{out}", dict(sim[f"{g}|{kc}|{out}"], area=lv["area"],
                                                                 lib_delay=lv["delay"], lib_extrap=lv["extrap"])))
    except (SimError, tools.ToolError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    Path(argv[0]).write_text(report(rows))
    print(f"compare: wrote {argv[0]}")
    return 0


def report(rows):
    L = ["# Our cells beside sky130_fd_sc_hd and sky130_fd_sc_hs", "",
         "Regenerated by `make cells-compare` (sim/char/compare.py). Corner tt: tt models, 1.8 V, 25 C; "
         f"input slew {SLEW} ns (20-80 %), load {LOAD} pF on the output (on each pin of an output pair). "
         "Every row below is simulated in one run of compare.py: one ngspice deck per function holds "
         "that function's rows (ours, hd and hs), so the cells compared share one simulation, its "
         "options and its time steps.", "",
         "- **Extraction.** Every cell, ours and the kit's, is Magic R+C extracted from its GDS with the same "
         "commands (ours from build/gds, hd from the kit's GDS, hs from the sky130hs platform's GDS; hs "
         "has low-Vt NMOS, `nfet_01v8_lvt`, in its extracted netlists).",
         "- **Drive.** Single-ended CMOS inputs (ours, hd, hs): a linear ramp of the stated slew, the other "
         "inputs at the sensitising value shown (kit: and2 B=1, or2/xor2 B=0, mux2 A1=0 S=0, dlxtp GATE=1, "
         "fa A->COUT B=1 CIN=0, A->SUM B=CIN=0; ours: the first sensitising vector of the Verilog model, "
         "the same for these functions). CVSL pairs: complementary linear ramps of the stated slew. FSCL "
         "and DSLL pairs cannot take an ideal ramp (their levels come from the driving gate): each is "
         "driven by its family's extracted driver cells (fscl_in_1 -> fscl_buf_1; dsll_inv_1 with one "
         "dsll_vref_1) on one extracted fscl_bias_1, with shaping capacitors whose **measured** slews at "
         "the cell's pins bracket the stated slew; the row is read linearly between the two bracketing "
         "points (the `input slew` column gives them).",
         "- **Measures.** Delay = mean of the rising and falling 50-50 % delays (a pair: the crossing of "
         "X and X_N). Energy = mean supply (VPWR) energy per output transition: CMOS all of it, load "
         "included; dual-rail the part above the static current. Static = mean VDD x I(VPWR) over the two "
         "states of the switching input (for an FSCL gate: its tail current). `Liberty delay` is the "
         "cell's own tt Liberty (ours: lib/, the kit's: its file) at the same slew and load, as a "
         "cross-check of the simulated delay. Areas: ours from the cell boundary, the kit's from its Liberty.",
         "",
         "| function | cell | input slew (ns) | delay (ns) | Liberty delay (ns) | energy/transition (fJ) | static (nW) | area (um2) |",
         "|---|---|---|---|---|---|---|---|"]
    for f, name, v in rows:
        lib = f"{v['lib_delay']:.4f}"
        if v["lib_extrap"]:
            lib += f" (extrapolated: its table's slews are {v['lib_extrap'][0]:.2f}-{v['lib_extrap'][1]:.2f} ns)"
        L.append(f"| {f} | {name} | {v['slew']} | {v['delay']:.4f} | {lib} | "
                 f"{v['energy_fj']:.2f} | {v['leak_nw']:.4g} | {v['area']:.4f} |")
    off = [(name, v) for _, name, v in rows if abs(v["lib_delay"] / v["delay"] - 1) > LIB_NOTE]
    kit_dev = [v["lib_delay"] / v["delay"] - 1 for _, name, v in rows if not name.startswith("ours")]
    kit_lo, kit_hi = min(kit_dev), max(kit_dev)
    if off:
        L += ["", f"Rows whose own Liberty reads more than {LIB_NOTE:.0%} from the simulated delay at this "
              "point. For our cells that is the table's coarseness or an extrapolation (marked in the "
              "table); the kit's files were characterised by the kit's own flow (its input waveforms and "
              "netlists, not this run's Magic extraction and linear ramp); over every kit row here its "
              f"Liberty reads {kit_lo:+.1%} to {kit_hi:+.1%} from this run:"]
        L += [f"- {name}: Liberty {v['lib_delay']:.4f} ns, simulated {v['delay']:.4f} ns "
              f"({(v['lib_delay'] / v['delay'] - 1):+.1%})" for name, v in off]
    L += ["", "The FSCL gates' energy per transition above their static current is about zero: a "
          "current-steering gate draws the same supply current in both states and while switching. "
          "Their cost is the static column, i.e. the static power times the clock period per cycle, "
          "whether the gate switches or not.",
          "", "Tie, decap, fill, tap, bias-mirror and reference cells are not compared here: they have no "
          "delay, and the kit's tie is one two-output cell (conb_1). The CMOS-FSCL converters "
          "(fscl_in_1, fscl_out_1) have no kit counterpart."]
    return "\n".join(L) + "\n"


def _true_out(cd, out):
    inv = {v: k for k, v in (cd.get("pairs") or {}).items()}
    return inv.get(out, out)


def plan_diff_row(deck, desc, cell, pin, out, tag, work):
    """Measures of one dual-rail arc at LOAD: one bench per input drive (SLEW for a ramp-driven
    pair, each SHAPE cap for a driver-driven one), and the static states.  Returns a plan."""
    cd = ugsim.cell_desc(desc, cell)
    deck.include(cell)
    fam = cd.get("in_family", cd["family"])
    half = max(deck.half, char.HALF_FAMILY.get(fam, {}).get("tt", 0.0))
    o = _true_out(cd, out)
    arcl, _ = char.diff_arcs(cell, cd, desc, half, work / "icarus")
    arc = next(((s, a) for p, oo, s, u, a in arcl if p == pin and oo == o and u != "rising_edge"), None)
    if arc is None:
        raise SimError(f"{ugsim.verilog_path(cell)}: {cell}: no arc {pin} -> {o}")
    side, arc = arc
    kind = char.pin_drive(desc, cd, pin)
    if kind != "ramp" and fam not in SHAPE:
        raise SimError(f"{__file__}: no shaping caps (SHAPE) for input family {fam!r} of {cell}")
    xs = [SLEW] if kind == "ramp" else SHAPE[fam]
    pts = {}
    for i, x in enumerate(xs):
        row, _ = deck.arc_row(cell, cd, dict(arc, pin=pin, out=o), x, [LOAD], f"{tag}_{i}")
        pts[(i, LOAD)] = row[0]
    lin = [pin] + list(side)
    lk = [n for _, n in deck.static_points(cell, cd, lin, f"{tag}_s", [(b, *side.values()) for b in (0, 1)])]
    return dict(cell=cell, kind=kind, outs={o: dict(arcs=[dict(pts=pts)])}, leak=lk)


def interp_slew(cell, pts):
    """Delay and energy at SLEW from the measured (slew, delay, energy) points of one output edge:
    linear between the two points that bracket SLEW; an error if none do."""
    pts = sorted(pts)
    for (s0, d0, e0), (s1, d1, e1) in zip(pts, pts[1:]):
        if s0 <= SLEW <= s1:
            w = (SLEW - s0) / (s1 - s0) if s1 > s0 else 0.0
            return d0 + w * (d1 - d0), e0 + w * (e1 - e0), (s0, s1)
    raise SimError(f"{cell}: measured input slews {', '.join(f'{p[0]:.3f}' for p in pts)} ns do not "
                   f"bracket {SLEW} ns (change SHAPE in {__file__})")


def measure(name, cmos, diff):
    """One ngspice run (build/compare/<name>/).  cmos: {cell or "cell|output": (netlist, pin, out, side, unate)}, each a
    linear-ramp instance at (SLEW, LOAD) with its leakage over the two states of the switching
    input (a kit cell measured on two outputs, fa_1, is two instances).  diff: {key: (cell, pin,
    out)}, our dual-rail cells on their drivers (plan_diff_row)."""
    desc = ugsim.load_desc()
    corner = desc["corner"]["tt"]
    V = corner["vdd"]
    work = WORK / name
    deck = char.DiffDeck("tt", corner, desc, work)
    deck.tmax = "50p"       # the CMOS ramps' step bound (char.CharDeck's)
    plan = {}
    for key, (net, pin, out, side, unate) in cmos.items():
        cell = key.split("|")[0]
        deck.include(cell, net)
        ins = [pin] + list(side)
        outs = ugsim_outs(net, cell, ins)
        tag = re.sub(r"\W", "_", key.replace("sky130_fd_sc_", "k").replace(P, "u")).lower()
        m = deck.point(cell, pin, side, out, unate, SLEW, LOAD, tag, ins, outs)
        lk = [deck.static(cell, (b,) + tuple(side.values()), ins, outs, f"{tag}_s{b}") for b in (0, 1)]
        plan[key] = (m, lk)
    dplan = {}
    for key, (cell, pin, out) in diff.items():
        tag = re.sub(r"\W", "_", key.replace(P, "u")).lower()
        dplan[key] = plan_diff_row(deck, desc, cell, pin, out, tag, work)
    vals = ugsim.run_ngspice(deck.text(), work, "compare_tt")
    where = work / "compare_tt.log"
    res = {}
    for key, (m, lk) in plan.items():
        d, e = [], []
        for mm in m.values():
            g = ugsim.need(vals, [mm["delay"], mm["energy"]], where)
            d.append(g[mm["delay"]] * 1e9)
            e.append(-g[mm["energy"]] * V * 1e15)
        leak = [ugsim.need(vals, [n], where)[n] * 1e9 for n in lk]
        res[key] = dict(delay=sum(d) / 2, energy_fj=sum(e) / 2, leak_nw=sum(leak) / 2, slew=f"{SLEW} (ramp)")
    for key, ci in dplan.items():
        char.collect_diff(ci, vals, where, V)
        r = next(iter(ci["outs"].values()))["arcs"][0]["res"]
        d, e, br = [], [], []
        for edge in ("rise", "fall"):
            pts = [(p[edge]["slew"], p[edge]["delay"], p[edge]["energy"] * 1e3) for p in r.values()]
            if ci["kind"] == "ramp":
                (s, dd, ee), = pts
                d.append(dd), e.append(ee), br.append((s, s))
            else:
                dd, ee, b = interp_slew(ci["cell"], pts)
                d.append(dd), e.append(ee), br.append(b)
        leak = [ugsim.need(vals, [n], where)[n] * 1e9 for n in ci["leak"]]
        if ci["kind"] == "ramp":
            slew = f"{SLEW} (ramps; measured {min(b[0] for b in br):.3f}-{max(b[0] for b in br):.3f})"
        else:
            slew = (f"between {min(b[0] for b in br):.3f} and {max(b[1] for b in br):.3f} (measured, "
                    f"{'driver chain' if ci['kind'] == 'driver' else 'driver gate'})")
        res[key] = dict(delay=sum(d) / 2, energy_fj=sum(e) / 2, leak_nw=sum(leak) / 2, slew=slew)
    return res


if __name__ == "__main__":
    sys.exit(main())
