"""NLDM characteriser of the ug130_cml row cells on their Magic R+C extracted netlists (issue 5).

  python sim/char/char.py CORNER OUT.lib     characterise every cell with `liberty = true` in
                                             sim/extract/cells.toml at CORNER, write OUT.lib

One ngspice process per corner: every (cell, arc, input slew, output load) point is its own
instance in one deck with its own supply, so the ~3 s model load is paid once.

Conventions (stated in the Liberty header too):
- input edges are linear ramps; the Liberty input slew is the 20-80 % time, so a ramp lasts
  slew / 0.6; delays are 50 % in to 50 % out; transitions are 20-80 % of the output.
- internal energy per output transition = energy drawn from VPWR over the transition window minus
  C_load x VDD^2 for a rising output (the part the tool counts as switching energy), the full
  supply energy for a falling output; pJ (V x pF).
- input pin capacitance = |charge drawn from the input source| / VDD over an input edge at
  slew 0.0531 ns, load 0.00357 pF (Miller effect included); rise and fall separately.
- leakage = VDD x supply current at DC for every input state; cell_leakage_power = the mean.
- arcs and functions come from the Verilog model simulated by Icarus, not from a table typed here.
Decap, fill and tap cells have no pins but power: they are physical-only and are left out of
the Liberty file (OpenROAD places them from the LEF)."""
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "extract"))
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]          # ns, 20-80 %
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]  # pF
CAP_POINT = (2, 2)      # (slew index, load index) where the input capacitance is measured
T0 = 0.1e-9             # first edge starts here
HALF = {"tt": 10e-9, "ss": 14e-9}   # second (opposite) edge starts HALF later; run lasts 2 x HALF
LIB = "ug130_cml"


def short(cell):
    return cell.replace("ug130_cml__", "").replace("cmos_", "c")


def truth(cell, cd, workdir):
    ins = ugsim.logical_inputs(cell, cd)
    vecs = list(itertools.product((0, 1), repeat=len(ins))) if ins else [()]
    outs = ugsim.icarus_outputs(cell, cd, vecs, workdir)
    return ins, vecs, outs


def function(ins, vecs, outs, o):
    ones = [v for v, r in zip(vecs, outs) if r[o] == 1]
    if any(r[o] is None for r in outs):
        raise SimError(f"{o}: Verilog model gives x/z for some input state")
    if not ones:
        return "0"
    if len(ones) == len(vecs):
        return "1"
    terms = ["&".join(n if b else f"!{n}" for n, b in zip(ins, v)) for v in ones]
    if len(ins) == 1:
        return ins[0] if terms == [ins[0]] else f"(!{ins[0]})"
    return " | ".join(f"({t})" for t in terms)


def arcs(ins, vecs, outs, o):
    """[(pin, side assignment dict, unateness)] using the first side vector that sensitises pin."""
    res = []
    table = {v: r[o] for v, r in zip(vecs, outs)}
    for k, pin in enumerate(ins):
        for v in vecs:
            if v[k]:
                continue
            v1 = v[:k] + (1,) + v[k + 1:]
            if table[v] != table[v1]:
                side = {ins[i]: v[i] for i in range(len(ins)) if i != k}
                res.append((pin, side, "positive_unate" if table[v1] else "negative_unate"))
                break
    return res


class CharDeck:
    def __init__(self, corner_name, corner):
        self.cn, self.c, self.vdd = corner_name, corner, corner["vdd"]
        self.half = HALF.get(corner_name, 14e-9)
        self.includes, self.body, self.op, self.meas = [], [], [], []
        self.ports = {}

    def include(self, cell, netlist=None):
        if cell not in self.ports:
            path = Path(netlist or ugsim.ext_path(cell)).resolve()
            if not path.exists():
                raise SimError(f"{path}: no extracted netlist for {cell} (run make extract)")
            self.ports[cell] = ugsim.subckt_ports(path, cell)
            self.includes.append(f'.include "{path}"')
        return self.ports[cell]

    def point(self, cell, pin, side, out, unate, slew, load, tag, all_ins, all_outs):
        """One instance: input rises at T0, falls at T0 + HALF. Returns the meas names."""
        ports = self.ports[cell]
        V = self.vdd
        pwr, inn, o = f"p_{tag}", f"i_{tag}", f"o_{tag}"
        nets = {"VPWR": pwr, "VPB": pwr, "VGND": "0", "VNB": "0", pin: inn, out: o}
        for s, b in side.items():
            nets[s] = "vdd" if b else "0"
        for x in all_outs:
            nets.setdefault(x, f"n_{tag}_{x}".lower())
        ramp = slew * 1e-9 / 0.6
        t1 = T0 + self.half
        self.body += [f"Vp_{tag} {pwr} 0 dc {V}",
                      f"Vi_{tag} {inn} 0 pwl(0 0 {T0:.6g} 0 {T0 + ramp:.6g} {V} {t1:.6g} {V} {t1 + ramp:.6g} 0)",
                      ugsim.instance(f"u_{tag}", cell, ports, nets),
                      f"C_{tag} {o} 0 {load}p"]
        orise = "rise" if unate == "positive_unate" else "fall"   # output edge on the input rise
        ofall = "fall" if orise == "rise" else "rise"
        m = {}
        end = 2 * self.half
        for ie, oe, a, b in (("rise", orise, T0, t1), ("fall", ofall, t1, end)):
            d, tr, e, q = (f"{k}_{ie}_{tag}" for k in ("d", "t", "e", "q"))
            self.meas.append(f"meas tran {d} trig v({inn}) val={V / 2} {ie}=1 targ v({o}) val={V / 2} {oe}=1")
            lo, hi = 0.2 * V, 0.8 * V
            if oe == "rise":
                self.meas.append(f"meas tran {tr} trig v({o}) val={lo} rise=1 targ v({o}) val={hi} rise=1")
            else:
                self.meas.append(f"meas tran {tr} trig v({o}) val={hi} fall=1 targ v({o}) val={lo} fall=1")
            self.meas.append(f"meas tran {e} integ i(Vp_{tag}) from={a:.6g} to={b:.6g}")
            self.meas.append(f"meas tran {q} integ i(Vi_{tag}) from={a:.6g} to={b:.6g}")
            m[ie] = dict(out_edge=oe, delay=d, trans=tr, energy=e, charge=q)
        return m

    def static(self, cell, vec, ins, all_outs, tag):
        ports = self.ports[cell]
        pwr = f"p_{tag}"
        nets = {"VPWR": pwr, "VPB": pwr, "VGND": "0", "VNB": "0"}
        for n, b in zip(ins, vec):
            nets[n] = "vdd" if b else "0"
        for x in all_outs:
            nets[x] = f"n_{tag}_{x}".lower()
        self.body += [f"Vp_{tag} {pwr} 0 dc {self.vdd}", ugsim.instance(f"u_{tag}", cell, ports, nets)]
        name = f"lk_{tag}"
        self.op.append(f"let {name} = -i(Vp_{tag})*{self.vdd}\nprint {name}")
        return name

    def text(self):
        return "\n".join([
            f"* ug130_cml NLDM characterisation, corner {self.cn}: {self.vdd} V, {self.c['temp']} C",
            "* Written by sim/char/char.py; do not edit.",
            f'.lib "{ugsim.MODEL_LIB}" {self.c["model"]}', f".temp {self.c['temp']}",
            ".option method=gear reltol=1e-4 trtol=1", *self.includes, f"Vdd vdd 0 dc {self.vdd}", *self.body,
            ".control", "set noaskquit", "op", *self.op,
            *([f"tran 1p {2 * self.half:.6g} 0 50p"] if self.meas else []), *self.meas,
            ".endc", ".end", ""])


def plan(corner_name, cells=None, netlists=None, points=None, workdir=None):
    """Build the deck. points: None for the full table, or [(slew, load)] for spot checks."""
    desc = ugsim.load_desc()
    corner = desc["corner"][corner_name]
    workdir = Path(workdir or ugsim.BUILD / "char" / corner_name)
    cells = cells or [c for c in ugsim.library_cells()
                      if ugsim.cell_desc(desc, c).get("liberty")]
    deck = CharDeck(corner_name, corner)
    info = {}
    for cell in cells:
        cd = ugsim.cell_desc(desc, cell)
        deck.include(cell, (netlists or {}).get(cell))
        ins, vecs, outs = truth(cell, cd, workdir / "icarus")
        _, all_outs = ugsim.verilog_ports(cell)
        if cd.get("pairs"):
            raise SimError(f"{cell}: differential cells are not characterised by char.py yet")
        ci = dict(kind=cd["kind"], ins=ins, outs={}, leak=[], cd=cd)
        for o in ugsim.logical_outputs(cell, cd):
            ci["outs"][o] = dict(function=function(ins, vecs, outs, o), arcs=[])
            for pin, side, unate in arcs(ins, vecs, outs, o):
                pts = {}
                grid = points if points is not None else [
                    (i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
                for n, ij in enumerate(grid):
                    s, l = (SLEWS[ij[0]], LOADS[ij[1]]) if points is None else ij
                    tag = f"{short(cell)}_{pin}_{o}_{n}".lower()
                    pts[ij] = deck.point(cell, pin, side, o, unate, s, l, tag, ins, all_outs)
                ci["outs"][o]["arcs"].append(dict(pin=pin, side=side, unate=unate, pts=pts))
        for k, v in enumerate(vecs):
            ci["leak"].append((v, deck.static(cell, v, ins, all_outs, f"{short(cell)}_s{k}".lower())))
        info[cell] = ci
    return deck, info, workdir


def run(corner_name, cells=None, jobs=None, **kw):
    """One ngspice process per cell (each batching all its table points), `jobs` at a time."""
    desc = ugsim.load_desc()
    cells = cells or [c for c in ugsim.library_cells() if ugsim.cell_desc(desc, c).get("liberty")]
    jobs = int(jobs or os.environ.get("CHAR_JOBS", "2"))
    if kw.get("points") is not None:       # spot checks: a few points, all cells in one process
        parts = [_run1(corner_name, cells, **kw)]
    else:
        with ThreadPoolExecutor(jobs) as ex:
            parts = list(ex.map(lambda c: _run1(corner_name, [c], **kw), cells))
    info = {}
    for _, i in parts:
        info.update(i)
    return parts[0][0], info


def _run1(corner_name, cells, **kw):
    deck, info, workdir = plan(corner_name, cells=cells, **kw)
    name = f"char_{corner_name}_" + ("_".join(short(c) for c in cells) if len(cells) == 1 else "spot")
    vals = ugsim.run_ngspice(deck.text(), workdir, name)
    where = workdir / f"{name}.log"
    V = deck.vdd
    for cell, ci in info.items():
        ci["leak"] = [(v, ugsim.need(vals, [n], where)[n] * 1e9) for v, n in ci["leak"]]   # nW
        for o, od in ci["outs"].items():
            for a in od["arcs"]:
                res = {}
                for ij, m in a["pts"].items():
                    r = {}
                    for ie, mm in m.items():
                        g = ugsim.need(vals, [mm["delay"], mm["trans"], mm["energy"], mm["charge"]], where)
                        load = (LOADS[ij[1]] if isinstance(ij[1], int) else ij[1]) * 1e-12
                        e_sup = -g[mm["energy"]] * V
                        e_int = e_sup - (load * V * V if mm["out_edge"] == "rise" else 0.0)
                        r[mm["out_edge"]] = dict(delay=g[mm["delay"]] * 1e9, trans=g[mm["trans"]] * 1e9,
                                                 energy=e_int * 1e12)
                        r[f"cap_{ie}"] = abs(g[mm["charge"]]) / V * 1e12
                    res[ij] = r
                a["res"] = res
    return deck, info


# ---------------------------------------------------------------- Liberty writer
LEAK_RES = 1e-6         # nW: leakage below 1 fW is simulator noise and is written as 0


def fmt(x):
    return f"{x:.6g}"


def fmt_leak(x):
    return fmt(0.0 if abs(x) < LEAK_RES else x)


def table(name, rows):
    idx1 = ", ".join(fmt(s) for s in SLEWS)
    idx2 = ", ".join(fmt(c) for c in LOADS)
    vals = ", \\\n".join("            \"" + ", ".join(fmt(v) for v in r) + "\"" for r in rows)
    return [f"          {name} (\"tbl_7x7\") {{", f"            index_1 (\"{idx1}\");",
            f"            index_2 (\"{idx2}\");", f"            values ( \\\n{vals} );", "          }"]


def liberty(corner_name, deck, info, areas):
    c = deck.c
    V = deck.vdd
    name = c["liberty"]
    L = [f"/* {name}: ug130_cml cells, Magic R+C extracted netlists, ngspice with the sky130A",
         f"   '{c['model']}' models at {V} V, {c['temp']} C. Generated by sim/char/char.py (make lib-liberty);",
         "   do not edit. Conventions: linear input ramps, slew = 20-80 % time, delay 50 %-50 %;",
         "   internal energy excludes C_load*VDD^2 of a rising output; leakage per input state at DC.",
         "   Physical-only cells (decap, fill, tap) are in the LEF only. */",
         f"library (\"{name}\") {{",
         "  technology (cmos);", "  delay_model : table_lookup;",
         "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
         "  pulling_resistance_unit : \"1kohm\";", "  leakage_power_unit : \"1nW\";",
         "  capacitive_load_unit (1, pf);",
         f"  nom_process : 1;", f"  nom_temperature : {c['temp']};", f"  nom_voltage : {V};",
         f"  operating_conditions (\"{corner_name}_{c['temp']}C_{V}V\") {{",
         f"    process : 1;", f"    temperature : {c['temp']};", f"    voltage : {V};",
         "    tree_type : balanced_tree;", "  }",
         f"  default_operating_conditions : \"{corner_name}_{c['temp']}C_{V}V\";",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  default_max_transition : 1.5;", "  default_cell_leakage_power : 0;",
         "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
         f"  voltage_map (VPWR, {V});", "  voltage_map (VGND, 0);",
         f"  voltage_map (VPB, {V});", "  voltage_map (VNB, 0);",
         "  lu_table_template (tbl_7x7) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         "    index_1 (\"" + ", ".join(fmt(s) for s in SLEWS) + "\");",
         "    index_2 (\"" + ", ".join(fmt(s) for s in LOADS) + "\");", "  }",
         "  power_lut_template (tbl_7x7) {", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         "    index_1 (\"" + ", ".join(fmt(s) for s in SLEWS) + "\");",
         "    index_2 (\"" + ", ".join(fmt(s) for s in LOADS) + "\");", "  }"]
    for cell, ci in info.items():
        ins = ci["ins"]
        leak = [x for _, x in ci["leak"]]
        L += [f"  cell (\"{cell}\") {{", f"    area : {fmt(areas[cell])};",
              f"    cell_leakage_power : {fmt_leak(sum(leak) / len(leak))};"]
        for v, x in ci["leak"]:
            when = "&".join(n if b else f"!{n}" for n, b in zip(ins, v))
            L += ["    leakage_power () {", f"      value : {fmt_leak(x)};"] + \
                 ([f"      when : \"{when}\";"] if when else []) + ["    }"]
        L += ["    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }",
              "    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }",
              "    pg_pin (VPB) { voltage_name : VPB; pg_type : nwell; }",
              "    pg_pin (VNB) { voltage_name : VNB; pg_type : pwell; }"]
        for pin in ins:
            rc, fc = [], []
            for od in ci["outs"].values():
                for a in od["arcs"]:
                    if a["pin"] == pin and CAP_POINT in a["res"]:
                        rc.append(a["res"][CAP_POINT]["cap_rise"])
                        fc.append(a["res"][CAP_POINT]["cap_fall"])
            if not rc:
                raise SimError(f"{cell}: no arc from input {pin}, cannot measure its capacitance")
            r, f = max(rc), max(fc)
            L += [f"    pin (\"{pin}\") {{", "      direction : input;",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;",
                  f"      capacitance : {fmt((r + f) / 2)};", f"      rise_capacitance : {fmt(r)};",
                  f"      fall_capacitance : {fmt(f)};", "    }"]
        for o, od in ci["outs"].items():
            L += [f"    pin (\"{o}\") {{", "      direction : output;",
                  f"      function : \"{od['function']}\";",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
            if od["arcs"]:
                L += [f"      max_capacitance : {fmt(LOADS[-1])};", f"      max_transition : {fmt(SLEWS[-1])};"]
            for a in od["arcs"]:
                def grid(edge, key):
                    return [[a["res"][(i, j)][edge][key] for j in range(len(LOADS))]
                            for i in range(len(SLEWS))]
                L += ["      timing () {", f"        related_pin : \"{a['pin']}\";",
                      f"        timing_sense : {a['unate']};"]
                if a["side"]:
                    L.append("        when : \"" + "&".join(n if b else f"!{n}" for n, b in a["side"].items()) + "\";")
                L += [x[2:] for x in table("cell_rise", grid("rise", "delay"))]
                L += [x[2:] for x in table("rise_transition", grid("rise", "trans"))]
                L += [x[2:] for x in table("cell_fall", grid("fall", "delay"))]
                L += [x[2:] for x in table("fall_transition", grid("fall", "trans"))]
                L += ["      }", "      internal_power () {", f"        related_pin : \"{a['pin']}\";"]
                L += [x[2:] for x in table("rise_power", grid("rise", "energy"))]
                L += [x[2:] for x in table("fall_power", grid("fall", "energy"))]
                L += ["      }"]
            L += ["    }"]
        L += ["  }"]
    L += ["}", ""]
    return "\n".join(L)


def cell_areas(cells):
    """Cell area from the cell boundary (areaid.sc, GDS 81/4) of build/gds/<cell>.gds."""
    import gdstk
    areas = {}
    for cell in cells:
        gds = ugsim.BUILD / "gds" / f"{cell}.gds"
        try:
            lib = gdstk.read_gds(str(gds))
        except Exception as e:  # gdstk raises plain RuntimeError/OSError
            raise SimError(f"{gds}: cannot read layout ({e})")
        tops = [c for c in lib.top_level() if c.name == cell]
        if not tops:
            raise SimError(f"{gds}: no top cell {cell}")
        boxes = [p.bounding_box() for p in tops[0].get_polygons(layer=81, datatype=4)]
        if len(boxes) != 1:
            raise SimError(f"{gds}: expected one areaid.sc (81/4) boundary in {cell}, found {len(boxes)}")
        (x0, y0), (x1, y1) = boxes[0]
        areas[cell] = round((x1 - x0) * (y1 - y0), 6)
    return areas


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: char.py CORNER OUT.lib", file=sys.stderr)
        return 2
    corner, out = argv
    try:
        desc = ugsim.load_desc()
        if corner not in desc.get("corner", {}):
            raise SimError(f"{ugsim.DESC_FILE}: no corner {corner}")
        deck, info = run(corner)
        text = liberty(corner, deck, info, cell_areas(list(info)))
    except SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"char: {corner}: {len(info)} cells -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
