"""reports/cells.md: our cells beside the kit's sky130_fd_sc_hd and sky130_fd_sc_hs cells of the
same function (issue 5, Comparison).

  python sim/char/compare.py reports/cells.md

One slew and load for every row (SLEW, LOAD), tt models, 1.8 V, 25 C.
- hd: Magic R+C extracted from the kit's GDS (ug130.tools.magic_extract, mode rc, the commands of
  our own extraction) and simulated in ONE ngspice run with our CMOS cells (also extracted), with
  the same linear input ramp, load, supply and measures as sim/char/char.py (CharDeck).
- our dual-rail cells (FSCL, CVSL, DSLL): from our tt Liberty (lib/), i.e. the same extracted
  netlists simulated by sim/char/char.py with their realistic drivers (an FSCL pair cannot take
  an ideal rail-to-rail ramp), interpolated at SLEW and LOAD; SLEW lies inside every dual-rail
  table (an FSCL driver chain's own fan-out-of-one slew is 0.6-0.8 ns at tt).
- hs: no SPICE netlist in this install (only GDS, LEF, Liberty): its tt Liberty at SLEW, LOAD.
Delay = mean of the rising and falling 50-50 % delays (for a pair: at the crossing of X and X_N);
energy per transition = supply energy per output transition (CMOS: all of it, load included;
dual-rail: above the static current, which is the static power column); static = VDD x I(VPWR),
mean over the input states."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "extract"))
import char  # noqa: E402
import libcheck  # noqa: E402
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402

HD_GDS = ugsim.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
HD_LIB = ugsim.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HS_LIB = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hs" / "lib" / \
    "sky130_fd_sc_hs__tt_025C_1v80.lib"
OUR_LIB = ugsim.ROOT / "lib" / "ug130_cml__tt_025C_1v80.lib"
SLEW, LOAD = 1.0, 0.01      # ns (20-80 %), pF
WORK = ugsim.BUILD / "compare"
P = "ug130_cml__"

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


def hd_extract(names):
    import gdstk
    from ug130 import tools
    WORK.mkdir(parents=True, exist_ok=True)
    lib = gdstk.read_gds(str(HD_GDS))
    cells = {c.name: c for c in lib.cells}
    out = {}
    for n in names:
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


def _energy(lib_path, cell, pin, out):
    """Mean of rise_power and fall_power of out's internal_power from pin at (SLEW, LOAD), fJ."""
    from liberty.parser import parse_liberty
    block, _ = cell_block(lib_path, cell)
    lib = parse_liberty('library ("x") {\n' + block + "\n}\n")
    for c in lib.get_groups("cell"):
        for p in c.get_groups("pin"):
            if str(p.args[0]).strip('"') != out:
                continue
            for ip in p.get_groups("internal_power"):
                if str(ip["related_pin"]).strip('"') != pin:
                    continue
                e = []
                for g in ip.groups:
                    if g.group_name in ("rise_power", "fall_power"):
                        i1 = libcheck._floats(g["index_1"][0] if isinstance(g["index_1"], list) else g["index_1"])
                        i2 = libcheck._floats(g["index_2"][0] if isinstance(g["index_2"], list) else g["index_2"])
                        e.append(libcheck.interp((i1, i2, [libcheck._floats(r) for r in g["values"]]), SLEW, LOAD))
                if e:
                    return sum(e) / len(e) * 1e3
    if out.endswith("_N"):      # a pair's energy is stated once, on its true output
        return _energy(lib_path, cell, pin, out[:-2])
    return None


def lib_values(lib_path, cell, pin, out, energy=False):
    block, whole = cell_block(lib_path, cell)
    unit = re.search(r'leakage_power_unit\s*:\s*"?([^";]+)', whole)
    WORK.mkdir(parents=True, exist_ok=True)
    tmp = WORK / f"{cell}.lib"
    tmp.write_text('library ("x") {\n' + block + "\n}\n")
    tb = libcheck.tables(tmp)[cell]
    if (pin, out, "cell_rise") not in tb:
        raise SimError(f"{lib_path}: {cell}: no arc {pin} -> {out}")
    d = [libcheck.interp(tb[(pin, out, k)], SLEW, LOAD) for k in ("cell_rise", "cell_fall")]
    lo = max(tb[(pin, out, k)][0][0] for k in ("cell_rise", "cell_fall"))
    hi = min(tb[(pin, out, k)][0][-1] for k in ("cell_rise", "cell_fall"))
    area = float(re.search(r"\barea\s*:\s*([0-9.]+)", block).group(1))
    leak = float(re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", block).group(1))
    return dict(delay=sum(d) / 2, area=area, leak_nw=leak, leak_unit=unit.group(1) if unit else "?",
                energy_fj=_energy(lib_path, cell, pin, out) if energy else None,
                extrap=None if lo <= SLEW <= hi else (lo, hi))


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
        have = {str(m) for m in re.findall(r'cell \("(\w+)"\)', OUR_LIB.read_text())}
        kit = sorted({f"sky130_fd_sc_hd__{k}" for _, k, _, _ in FUNCS})
        hd = hd_extract(kit)
        arcs = {}
        for f, k, (pin, out, side, unate), ours in FUNCS:
            arcs.setdefault(f"sky130_fd_sc_hd__{k}|{out}", (hd[f"sky130_fd_sc_hd__{k}"], pin, out, side, unate))
            for cell, opin, oout in ours:
                if "__cmos_" in cell:
                    arcs[cell] = (ugsim.ext_path(cell), opin, oout, {}, unate)
        # one instance per kit arc (fa_1 twice: COUT and SUM)
        sim = measure(arcs)
        ours_area = char.cell_areas([c for _, _, _, o in FUNCS for c, _, _ in o if c in have])
        rows = []
        for f, k, (pin, out, side, unate), ours in FUNCS:
            kc = f"sky130_fd_sc_hd__{k}"
            for cell, opin, oout in ours:
                if cell not in have:
                    rows.append((f, f"ours {cell}", None, "no Liberty view yet"))
                    continue
                if "__cmos_" in cell:
                    v = dict(sim[cell], area=ours_area[cell])
                    how = "sim"
                else:
                    v = lib_values(OUR_LIB, cell, opin, oout, energy=True)
                    v["area"] = ours_area[cell]
                    how = "our lib"
                rows.append((f, f"ours ({how}) {cell} {opin}->{oout}", v, None))
            hs = sim[f"{kc}|{out}"]
            hdl = lib_values(HD_LIB, kc, pin, out)
            rows.append((f, f"hd (sim) {kc} {pin}->{out}", dict(hs, area=hdl["area"]), None))
            rows.append((f, f"hd (lib) {kc}", dict(hdl, energy_fj=None), None))
            hsl = lib_values(HS_LIB, f"sky130_fd_sc_hs__{k}", pin, out)
            rows.append((f, f"hs (lib) sky130_fd_sc_hs__{k}", dict(hsl, energy_fj=None), None))
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    L = ["# Our cells beside sky130_fd_sc_hd and sky130_fd_sc_hs", "",
         "Regenerated by `make cells-compare` (sim/char/compare.py). Corner tt: tt models, 1.8 V, 25 C; "
         f"input slew {SLEW} ns (20-80 %), load {LOAD} pF on the output (on each pin of an output pair).", "",
         "- **ours (sim)** (CMOS cells) and **hd (sim)**: both Magic R+C extracted from their GDS with the "
         "same commands and simulated in one ngspice run, linear input ramp, the other inputs at the "
         "sensitising value shown by the arc's side inputs (kit: and2 B=1, or2/xor2 B=0, mux2 A1=0 S=0, "
         "dlxtp GATE=1, fa A->COUT B=1 CIN=0, A->SUM B=CIN=0). Delay = mean of the rising and falling "
         "50-50 % delays; energy = mean energy drawn from VPWR per output transition, load included; "
         "static = mean VDD x I(VPWR) over the two states of the switching input.",
         "- **ours (our lib)** (dual-rail FSCL/CVSL/DSLL cells): our tt Liberty (lib/ug130_cml__tt_025C_1v80.lib, "
         "the same kind of extracted netlist simulated by sim/char/char.py, pairs driven by the "
         "family's extracted driver cells and bias mirror) interpolated at the same slew and load: delay "
         "at the crossing of X and X_N, energy = internal_power (supply energy above the static current), "
         "static = cell_leakage_power (the FSCL tail current: about 30 uA per gate). A slew of "
         f"{SLEW} ns lies inside every dual-rail table; an ideal 0.1 ns rail-to-rail ramp cannot drive "
         "an FSCL pair.",
         "- **hd (lib)** and **hs (lib)**: the kit's own tt Liberty interpolated at the same slew and "
         "load (hs has no SPICE netlist here, so it is not simulated; its NMOS are low-Vt). Leakage "
         "in each file's leakage_power_unit. Areas: ours from the cell boundary, the kit's from its Liberty.", "",
         "| function | cell | delay (ns) | energy/transition (fJ) | static (nW) | area (um2) |",
         "|---|---|---|---|---|---|"]
    for f, name, v, note in rows:
        if v is None:
            L.append(f"| {f} | {name} | {note} | | | |")
            continue
        e = "-" if v.get("energy_fj") is None else f"{v['energy_fj']:.2f}"
        unit = f" {v['leak_unit']}" if "leak_unit" in v and not name.startswith("ours") else ""
        dl = f"{v['delay']:.4f}"
        if v.get("extrap"):
            dl += f" (extrapolated: its table's slews are {v['extrap'][0]:.2f}-{v['extrap'][1]:.2f} ns)"
        L.append(f"| {f} | {name} | {dl} | {e} | {v['leak_nw']:.4g}{unit} | {v['area']:.4f} |")
    L += ["", "The FSCL gates' energy per transition above their static current is about zero (within "
          "+-0.3 fJ, the sign is noise): a current-steering gate draws the same supply current in both "
          "states and while switching. Their cost is the static column: about 54.6 uW per gate, i.e. "
          "54.6 fJ for every ns of clock period, whether the gate switches or not. The DSLL row is "
          "extrapolated where marked (linearly, so that number is not a measurement): its table stops "
          "below 0.4 ns, the lighter shaping caps of its weak driver gate (sim/char/README.md).",
          "", "Tie, decap, fill, tap, bias-mirror and reference cells are not compared here: they have no "
          "delay, and the kit's tie is one two-output cell (conb_1). The CMOS-FSCL converters "
          "(fscl_in_1, fscl_out_1) have no kit counterpart."]
    Path(argv[0]).write_text("\n".join(L) + "\n")
    print(f"compare: wrote {argv[0]}")
    return 0


def measure(arcs):
    """One ngspice run: every CMOS arc (ours and hd) at (SLEW, LOAD) and its leakage over the two
    states of the switching input.  arcs: {cell or "cell|output": (netlist, pin, out, side,
    unate)} (a kit cell measured on two outputs, fa_1, is two instances)."""
    corner = ugsim.load_desc()["corner"]["tt"]
    V = corner["vdd"]
    deck = char.CharDeck("tt", corner)
    plan = {}
    for key, (net, pin, out, side, unate) in arcs.items():
        cell = key.split("|")[0]
        deck.include(cell, net)
        ins = [pin] + list(side)
        outs = ugsim_outs(net, cell, ins)
        tag = re.sub(r"\W", "_", key.replace("sky130_fd_sc_", "k").replace(P, "u")).lower()
        m = deck.point(cell, pin, side, out, unate, SLEW, LOAD, tag, ins, outs)
        lk = [deck.static(cell, (b,) + tuple(side.values()), ins, outs, f"{tag}_s{b}") for b in (0, 1)]
        plan[key] = (m, lk)
    vals = ugsim.run_ngspice(deck.text(), WORK, "compare_tt")
    where = WORK / "compare_tt.log"
    res = {}
    for key, (m, lk) in plan.items():
        d, e = [], []
        for mm in m.values():
            g = ugsim.need(vals, [mm["delay"], mm["energy"]], where)
            d.append(g[mm["delay"]] * 1e9)
            e.append(-g[mm["energy"]] * V * 1e15)
        leak = [ugsim.need(vals, [n], where)[n] * 1e9 for n in lk]
        res[key] = dict(delay=sum(d) / 2, energy_fj=sum(e) / 2, leak_nw=sum(leak) / 2)
    return res


if __name__ == "__main__":
    sys.exit(main())
