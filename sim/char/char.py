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
- dual-rail cells, the latch's setup/hold and the bias-pin capacitance: see the Liberty header
  and sim/char/README.md.
Decap, fill and tap cells have no pins but power: they are physical-only and are left out of
the Liberty file (OpenROAD places them from the LEF)."""
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "extract"))
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402
from ug130 import tools  # noqa: E402  (src/ is on the path through ugsim)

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
            f'.lib "{ugsim.model_lib(self.c["model"])}" {self.c["model"]}', f".temp {self.c['temp']}",
            ".option method=gear reltol=1e-4 trtol=1", *self.includes, f"Vdd vdd 0 dc {self.vdd}", *self.body,
            ".control", "set noaskquit", "op", *self.op,
            *([f"tran 1p {2 * self.half:.6g} 0 50p"] if self.meas else []), *self.meas,
            ".endc", ".end", ""])


def plan(corner_name, cells=None, netlists=None, points=None, workdir=None):
    """Build the deck. points: None for the full table, or [(slew, load)] for a spot check of
    each cell's first arc only (no static states)."""
    desc = ugsim.load_desc()
    corner = desc["corner"][corner_name]
    workdir = Path(workdir or ugsim.BUILD / "char" / corner_name)
    cells = cells or [c for c in ugsim.library_cells()
                      if ugsim.cell_desc(desc, c).get("liberty")]
    dual = [c for c in cells if is_diff(ugsim.cell_desc(desc, c)) or ugsim.cell_desc(desc, c)["kind"] in ("bias", "vref")]
    deck = DiffDeck(corner_name, corner, desc, workdir, netlists) if dual else CharDeck(corner_name, corner)
    info = {}
    for cell in cells:
        cd = ugsim.cell_desc(desc, cell)
        deck.include(cell, (netlists or {}).get(cell))
        if cd["kind"] in ("bias", "vref"):      # no arcs: static power only (run_static)
            fam = desc["family"][cd["family"]]
            info[cell] = dict(kind="bias", ins=[], outs={}, leak=[], cd=cd,
                              bias_pins=list(fam["bias_pins"]), iref_pin=fam["iref_pin"])
            continue
        if is_diff(cd):
            info[cell] = plan_diff(corner_name, cell, cd, desc, deck, workdir, points)
            continue
        ins, vecs, outs = truth(cell, cd, workdir / "icarus")
        _, all_outs = ugsim.verilog_ports(cell)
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
                if points is not None:
                    break
            if points is not None and ci["outs"][o]["arcs"]:
                break
        for k, v in enumerate(vecs if points is None else []):
            ci["leak"].append((v, deck.static(cell, v, ins, all_outs, f"{short(cell)}_s{k}".lower())))
        info[cell] = ci
    return deck, info, workdir


def char_jobs():
    """ngspice processes at once: $CHAR_JOBS, else one per CPU this process may run on (its
    affinity, not the host's count; mk/liberty.mk gives each of its two corners half)."""
    try:
        return tools.jobs("CHAR_JOBS")
    except tools.ToolError as e:
        raise SimError(str(e))


def run(corner_name, cells=None, jobs=None, **kw):
    """One ngspice process per cell (each batching all its table points), `jobs` at a time."""
    desc = ugsim.load_desc()
    cells = cells or [c for c in ugsim.library_cells() if ugsim.cell_desc(desc, c).get("liberty")]
    jobs = int(jobs or char_jobs())
    if kw.get("points") is not None:       # spot checks: a few points of one arc, one process per cell
        cells = [c for c in cells if ugsim.cell_desc(desc, c)["kind"] not in ("bias", "vref")]
        with ThreadPoolExecutor(jobs) as ex:
            parts = list(ex.map(lambda c: _run1(corner_name, [c], **kw), cells))
        static = {}
    else:
        dual = [c for c in cells if is_diff(ugsim.cell_desc(desc, c))
                or ugsim.cell_desc(desc, c)["kind"] in ("bias", "vref")]
        # the longest first, so that CHAR_JOBS processes finish together
        order = sorted(cells, key=lambda c: -len(ugsim.logical_inputs(c, ugsim.cell_desc(desc, c)))
                       * (4 if c in dual else 1))
        order = [c for c in order if ugsim.cell_desc(desc, c)["kind"] not in ("bias", "vref")]
        seq = [c for c in order if ugsim.cell_desc(desc, c).get("sequence")]
        capc = [c for c in cells if ugsim.cell_desc(desc, c)["kind"] == "vref"
                or is_diff(ugsim.cell_desc(desc, c)) and ugsim.cell_desc(desc, c).get("bias")]
        with ThreadPoolExecutor(jobs) as ex:
            # the latch's setup/hold rounds first (the longest job), then the static ones
            fsh = {c: ex.submit(run_setup_hold, corner_name, c, kw.get("netlists"), kw.get("workdir"))
                   for c in seq}
            fs = ex.submit(run_static, corner_name, dual, kw.get("netlists"), kw.get("workdir")) if dual else None
            fc = ex.submit(run_biascap, corner_name, capc, kw.get("netlists"), kw.get("workdir")) if capc else None
            parts = list(ex.map(lambda c: _run1(corner_name, [c], **kw), order))
            static = fs.result() if fs else {}
            setup_hold = {c: f.result() for c, f in fsh.items()}
            bias_cap = fc.result() if fc else {}
    info = {}
    for _, i in parts:
        info.update(i)
    for c in cells:                 # the bias mirror, the reference: no arcs, static power only
        cd = ugsim.cell_desc(desc, c)
        if cd["kind"] == "bias":
            fam = desc["family"][cd["family"]]
            info[c] = dict(kind="bias", ins=[], outs={}, leak=[], cd=cd,
                           bias_pins=list(fam["bias_pins"]), iref_pin=fam["iref_pin"])
        elif cd["kind"] == "vref":
            ins, outs = ugsim.verilog_ports(c)
            info[c] = dict(kind="vref", ins=[], outs={}, leak=[], cd=cd, pins_in=ins, pins_out=outs)
    info = {c: info[c] for c in cells if c in info}
    for c, lk in static.items():
        info[c]["leak"] = lk
    if kw.get("points") is None:
        for c, r in setup_hold.items():
            info[c]["setup_hold"] = r
        for c, r in bias_cap.items():
            info[c]["bias_cap"] = r
    return parts[0][0], info


def _run1(corner_name, cells, **kw):
    deck, info, workdir = plan(corner_name, cells=cells, **kw)
    name = f"char_{corner_name}_" + ("_".join(short(c) for c in cells) if len(cells) == 1 else "spot")
    vals = ugsim.run_ngspice(deck.text(), workdir, name)
    where = workdir / f"{name}.log"
    V = deck.vdd
    for cell, ci in info.items():
        if ci["kind"] in ("bias", "vref"):
            continue
        if ci.get("diff"):
            collect_diff(ci, vals, where, V)
            continue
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


# ================================================================ differential (dual-rail) cells
# Cells with `pairs` in sim/extract/cells.toml (FSCL, CVSL, DSLL, and the fscl_in/fscl_out
# converters).  Every point is its own bench: one extracted bias mirror (Iref from tech/sizing.toml
# into VBN), the DSLL VREF generator where the family has one, every input driven as in the
# electrical benches (sim/extract/electrical.py): an FSCL pair by the extracted fscl_in_1 ->
# fscl_buf_1 chain from a CMOS PWL source (100 ps edges), a DSLL pair by one extracted dsll_inv_1,
# a CVSL pair and a CMOS pin by linear ramps.  A driven pair's slew is set by a shaping capacitor
# on each driver output (DRIVE_CAPS) and MEASURED at the cell's pins; a table's index_1 is that
# measured slew (per table: it depends on the cell's input).  Load: LOADS_D on each output pin.
# Thresholds: a pair's signal is the difference P - P_N; delay from its zero crossing (50 % of the
# differential swing) to the output's; transition 20-80 % of the differential swing between the
# levels found before and after the edge.  A single-ended CMOS pin (fscl_in A, fscl_out Y): 50 %
# and 20-80 % of VDD.
SLEWS_D = [0.05, 0.3, 1.2]                      # ns, 20-80 %: ramp-driven inputs (CMOS pin, CVSL pair)
DRIVE_CAPS = [0.0, 0.015, 0.05]                  # pF on each driver output: driver-driven pairs
# DSLL: its driver gate is weak and its high level marginal at 1.8 V (reports/cells_dc_mixed.md):
# at ss a 0.05 pF shaping cap gave no output crossing within 11 ns, 0.015 pF a 9 ns delay; so
# lighter shaping caps and longer windows for that family; and 5 slews, as its delay bends sharply
# with the slew (ss: 3.7 -> 7.5 ns over 0.25 -> 0.48 ns; 3 slews missed the re-simulation by 17 %)
DRIVE_CAPS_GATE = [0.0, 0.003, 0.006, 0.01, 0.015]
HALF_FAMILY = {"dsll": {"tt": 12e-9, "ss": 20e-9}}
LOADS_D = [0.0005, 0.02, 0.04]                   # pF on each output pin (sim/char/README.md: why these)
HALF_D = {"tt": 8e-9, "ss": 11e-9}               # per edge: the slowest point settles within it
CAP_POINT_D = (1, 0)
OPTS_D = "method=gear reltol=1e-4 trtol=1"
TMAX_D = "500p"         # largest time step: the edges are resolved by the truncation-error control
SETTLE = 3e-9           # latch clock arcs: set-up phase before each measured clock edge
DRV_EDGE = 100e-12      # CMOS source edges in front of a driver (as sim/extract/electrical.py)


def is_diff(cd):
    return bool(cd.get("pairs"))


def pin_drive(desc, cd, pin):
    """'driver' (family's converter + buffer), 'gate' (family's driver gate) or 'ramp'."""
    ifam = desc["family"][cd.get("in_family", cd["family"])]
    if pin in (cd.get("pairs") or {}):
        if ifam.get("driver_in"):
            return "driver"
        if ifam.get("driver_gate"):
            return "gate"
    return "ramp"


class DiffDeck(CharDeck):
    """A CharDeck whose instances are built with the electrical benches' pieces
    (sim/extract/electrical.Deck: bias mirror, drivers, VREF): one include list, one body."""

    def __init__(self, corner_name, corner, desc, workdir, netlists=None):
        super().__init__(corner_name, corner)
        self.half = HALF_D.get(corner_name, 11e-9)
        import electrical
        self.desc, self.workdir = desc, Path(workdir)
        self.e = electrical.Deck(desc, corner_name, netlists or {})
        self.e.body = self.body             # shared lists: every piece lands in this deck
        self.e.includes = self.includes
        self.ports = self.e.ports
        self.tstop = 2 * self.half
        self._inv = {}
        self._diffs, self._nodes = set(), set()
        self.tmax = os.environ.get("CHAR_TMAX", TMAX_D)
        self.opts = os.environ.get("CHAR_OPTS", OPTS_D)

    def include(self, cell, netlist=None):
        if netlist:
            self.e.netlists[cell] = netlist
        return self.e.include(cell)

    def bench(self, cd, tag):
        ifn = cd.get("in_family", cd["family"])
        ifam = self.desc["family"][ifn]
        bench = self.e.add_bias_source(ifn, tag) if ifam.get("bias_cell") else {}
        if ifam.get("vref_gen"):
            bench = self.e.add_vref(ifn, tag, bench, self.workdir)
        missing = [p for p in cd.get("bias") or [] if p not in bench]
        if missing:
            raise SimError(f"{ugsim.DESC_FILE}: bias pins {missing} but family {ifn!r} names no bias_cell")
        return ifn, bench

    def pwl(self, net, sched, edge, v0=0.0, v1=None):
        """PWL on net from [(t, bit)] (the first at t = 0), linear edges of `edge` seconds."""
        V = self.vdd if v1 is None else v1
        lv = lambda b: v0 + b * (V - v0)
        pts = [(0.0, lv(sched[0][1]))]
        for t, b in sched[1:]:
            pts += [(t, pts[-1][1]), (t + edge, lv(b))]
        self.body.append(f"V{net} {net} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")")

    def drive(self, cd, ifn, pin, sched, slew, tag, bench, n):
        """Drive logical input `pin` (and its complement) of `n` instances with the bit schedule;
        returns (kind, [{pin: driver net}] one per instance).  slew: ns (ramp) or pF (shaping
        cap on each driver output).  A ramp is shared (an ideal source); an FSCL pair gets its
        own converter + buffer chain per instance, a DSLL pair its own driver gate (each instance
        sees the edge of a fan-out-of-one driver, as in the electrical benches: a shared
        converter's slow edge passes through the low-gain buffer)."""
        pairs = cd.get("pairs") or {}
        kind = pin_drive(self.desc, cd, pin)
        pins = [pin] + ([pairs[pin]] if pin in pairs else [])
        if kind == "ramp":
            drv = {p: f"dv_{tag}_{p}".lower() for p in pins}
            ramp = (slew or SLEWS_D[0]) * 1e-9 / 0.6
            for k, p in enumerate(pins):
                self.pwl(drv[p], [(t, b ^ k) for t, b in sched], ramp)
            return kind, [drv] * n
        out = [{p: f"dv_{tag}_{k}_{p}".lower() for p in pins} for k in range(n)]
        fam = self.desc["family"][ifn]
        if kind == "driver":
            src = f"cs_{tag}_{pin}".lower()
            self.pwl(src, sched, DRV_EDGE)
            cv, bf = fam["driver_in"], fam["driver_buf"]
            for c in (cv, bf):
                self.include(c)
            stages = []
            for k, d in enumerate(out):
                mid = (f"{src}_{k}_c", f"{src}_{k}_cn")
                stages += [(cv, {"A": src}, mid, f"{tag}_{pin}_cv{k}"),
                           (bf, {"A": mid[0], "A_N": mid[1]}, (d[pins[0]], d[pins[1]]), f"{tag}_{pin}_bf{k}")]
            for c, ins, outs, t in stages:
                ports = self.ports[c]
                nets = self.e.fam_nets(c, ports, bench)
                nets.update(ins)
                nets["X"], nets["X_N"] = outs
                self.body.append(ugsim.instance(t.lower(), c, ports, nets))
        else:
            if ifn not in self._inv:
                self._inv[ifn] = self.e.driver_gate_inverts(ifn, self.workdir)
            inv = self._inv[ifn]
            src = (f"cs_{tag}_{pin}".lower(), f"cs_{tag}_{pin}_n".lower())
            self.pwl(src[0], [(t, b ^ inv) for t, b in sched], DRV_EDGE)
            self.pwl(src[1], [(t, b ^ inv ^ 1) for t, b in sched], DRV_EDGE)
            for k, d in enumerate(out):
                self.e.add_driver_gate(ifn, src, (d[pins[0]], d[pins[1]]), f"{tag}_{pin}_{k}".lower(), bench)
        if slew:
            for k, d in enumerate(out):
                for p in pins:
                    self.body.append(f"Csh_{tag}_{k}_{p} {d[p]} 0 {slew}p")
        return kind, out

    def inputs(self, cd, tag, scheds, slews, n=1):
        """One bench (bias mirror, VREF, every input driven) for n instances; returns (bench,
        [driver nets per instance], kinds).  Static inputs: one driver shared by the n."""
        ifn, bench = self.bench(cd, tag)
        drv, kinds = [{} for _ in range(n)], {}
        for pin, sched in scheds.items():
            sw = pin in slews
            kinds[pin], d = self.drive(cd, ifn, pin, sched, slews.get(pin, 0.0), tag, bench, n if sw else 1)
            for k in range(n):
                drv[k].update(d[k] if sw else d[0])
        return bench, drv, kinds

    def dut(self, cell, tag, bench, drv, load, sense_pins):
        """One instance of the cell on the bench's driver nets, own supply, `load` pF on every
        output; a 0 V source (charge sense) in front of each pin of `sense_pins`."""
        ports = self.ports[cell]
        pwr = f"p_{tag}"
        nets = {"VPWR": pwr, "VPB": pwr, "VGND": "0", "VNB": "0"}
        nets.update({p: n for p, n in bench.items() if p in ports})
        sense = {}
        for p, d in drv.items():
            if p in sense_pins:
                nets[p] = f"in_{tag}_{p}".lower()
                sense[p] = f"Vs_{tag}_{p}".lower()
                self.body.append(f"{sense[p]} {d} {nets[p]} 0")
            else:
                nets[p] = d
        _, all_outs = ugsim.verilog_ports(cell)
        for o in all_outs:
            nets[o] = f"o_{tag}_{o}".lower()
            if load is not None:
                self.body.append(f"C_{tag}_{o} {nets[o]} 0 {load}p")
        self.body += [f"Vp_{tag} {pwr} 0 dc {self.vdd}", ugsim.instance(f"u_{tag}", cell, ports, nets)]
        return nets, sense

    def sig(self, cd, nets, pin):
        """(ngspice vector, differential?) of a logical pin: a pair's difference as a vector made
        by `let` after the transient (meas takes no v(a,b))."""
        pairs = cd.get("pairs") or {}
        if pin in pairs:
            name = f"df_{nets[pin]}"
            if name not in self._diffs:
                self._diffs.add(name)
                self._nodes |= {nets[pin], nets[pairs[pin]]}
                self.meas.append(f"let {name} = v({nets[pin]}) - v({nets[pairs[pin]]})")
            return name, True
        self._nodes.add(nets[pin])
        return f"v({nets[pin]})", False

    def edge_meas(self, name, expr, diff, edge, ws, we, lo_hi=(0.2, 0.8)):
        """Levels before/after, 50 % crossing time var, 20-80 % transition.  Returns names
        (cross, trans)."""
        V = self.vdd
        a0, a1, lo, hi, mid = (f"{k}_{name}" for k in ("a0", "a1", "lo", "hi", "md"))
        self.meas.append(f"meas tran {a0} find {expr} at={ws:.6g}")
        self.meas.append(f"meas tran {a1} find {expr} at={we:.6g}")
        if diff:
            self.meas.append(f"let {lo} = {a0} + {lo_hi[0]}*({a1} - {a0})")
            self.meas.append(f"let {hi} = {a0} + {lo_hi[1]}*({a1} - {a0})")
            self.meas.append(f"let {mid} = 0")      # the crossing of P and P_N
        else:
            lv = (lo_hi[0] * V, lo_hi[1] * V) if edge == "rise" else (lo_hi[1] * V, lo_hi[0] * V)
            self.meas.append(f"let {lo} = {lv[0]}")
            self.meas.append(f"let {hi} = {lv[1]}")
            self.meas.append(f"let {mid} = {V / 2}")
        tr = f"tr_{name}"
        self.meas.append(f"meas tran {tr} trig {expr} val=$&{lo} {edge}=1 td={ws:.6g} "
                         f"targ {expr} val=$&{hi} {edge}=1 td={ws:.6g}")
        return mid, tr

    def arc_row(self, cell, cd, arc, drv_slew, loads, tag):
        """One bench for one input slew of one arc: the driven inputs shared by one instance of
        the cell per load (the slew is measured at each instance's pins).  Two measured windows
        (the input edge and the opposite one).  arc: dict(pin, out, scheds (bit schedules),
        windows [(ws, we, in_edge, out_edge)]).  Returns ({load: measures}, drive kind)."""
        pairs = cd.get("pairs") or {}
        bench, drv, kinds = self.inputs(cd, tag, arc["scheds"], {arc["pin"]: drv_slew}, len(loads))
        sense_pins = {arc["pin"], pairs.get(arc["pin"])}
        row = {}
        for j, load in enumerate(loads):
            t = f"{tag}_{j}"
            nets, sense = self.dut(cell, t, bench, drv[j], load, sense_pins)
            ie_expr, ie_diff = self.sig(cd, nets, arc["pin"])
            oe_expr, oe_diff = self.sig(cd, nets, arc["out"])
            m = {}
            for n, (ws, we, ie, oe) in enumerate(arc["windows"]):
                w = f"{t}_{n}"
                imid, itr = self.edge_meas(f"i{w}", ie_expr, ie_diff, ie, ws, we)
                omid, otr = self.edge_meas(f"o{w}", oe_expr, oe_diff, oe, ws, we)
                d, e, i0 = f"d_{w}", f"e_{w}", f"i0_{w}"
                self.meas.append(f"meas tran {d} trig {ie_expr} val=$&{imid} {ie}=1 td={ws:.6g} "
                                 f"targ {oe_expr} val=$&{omid} {oe}=1 td={ws:.6g}")
                self.meas.append(f"meas tran {i0} find i(Vp_{t}) at={ws:.6g}")
                self.meas.append(f"meas tran {e} integ i(Vp_{t}) from={ws:.6g} to={we:.6g}")
                caps = {}
                for p, vs in sense.items():
                    q, v0, v1 = f"q_{w}_{p}".lower(), f"qa_{w}_{p}".lower(), f"qb_{w}_{p}".lower()
                    self.meas.append(f"meas tran {q} integ i({vs}) from={ws:.6g} to={we:.6g}")
                    self.meas.append(f"meas tran {v0} find v({nets[p]}) at={ws:.6g}")
                    self.meas.append(f"meas tran {v1} find v({nets[p]}) at={we:.6g}")
                    caps[p] = (q, v0, v1)
                m[n] = dict(in_edge=ie, out_edge=oe, delay=d, trans=otr, slew=itr,
                            energy=e, i0=i0, span=we - ws, caps=caps, out_diff=oe_diff)
                self.tstop = max(self.tstop, we)
            row[j] = m
        return row, kinds[arc["pin"]]

    def static_points(self, cell, cd, lin, tag, states=None):
        """Input states of the cell at DC (every one of the logical inputs `lin`, or the listed
        `states`, tuples in the order of lin): one bench whose inputs are driven at 0 and at 1 by
        their drivers (each driver output feeds the instances of the states that need it, DC
        only), one instance per state with its own supply.  Returns [(state, print name)]."""
        ifn, bench = self.bench(cd, tag)
        drv = {}
        res = []
        for k, v in enumerate(states or list(itertools.product((0, 1), repeat=len(lin)))):
            t = f"{tag}_s{k}"
            nets = {}
            for pin, b in zip(lin, v):
                if (pin, b) not in drv:
                    _, d = self.drive(cd, ifn, pin, [(0.0, b)], 0.0, f"{tag}_{pin}{b}".lower(), bench, 1)
                    drv[(pin, b)] = d[0]
                nets.update(drv[(pin, b)])
            self.dut(cell, t, bench, nets, None, set())
            name = f"lk_{t}"
            self.op.append(f"let {name} = -i(Vp_{t})*{self.vdd}\nprint {name}")
            res.append((v, name))
        return res

    def text(self):
        nodes = sorted(self._nodes | {x for m in self.meas for x in re.findall(r"v\((\w+)\)", m)})
        isrc = sorted({x for m in self.meas for x in re.findall(r"i\((\w+)\)", m)})
        return "\n".join([
            f"* ug130_cml NLDM characterisation (dual-rail cells), corner {self.cn}: {self.vdd} V, "
            f"{self.c['temp']} C",
            "* Written by sim/char/char.py; do not edit.",
            f'.lib "{ugsim.model_lib(self.c["model"])}" {self.c["model"]}', f".temp {self.c['temp']}",
            f".option {self.opts}", *self.includes, f"Vdd vdd 0 dc {self.vdd}",
            *self.body, ".control", "set noaskquit", "op", *self.op,
            *([("save " + " ".join(f"v({n})" for n in nodes) + " " +
                " ".join(f"{s}#branch" for s in isrc)),
               f"tran 1p {self.tstop:.6g} 0 {self.tmax}"] if self.meas else []),
            *self.meas,
            ".endc", ".end", ""])


def diff_arcs(cell, cd, desc, half, workdir):
    """[(pin, out, side, unate, arc dict)] of a dual-rail cell: combinational arcs from the
    Verilog truth table (Icarus), the latch's D->Q (transparent) and CLK->Q (rising edge)."""
    ins = ugsim.logical_inputs(cell, cd)
    res = []
    if cd.get("sequence"):          # the latch: the only sequential row cell
        d, clk = ins                # [D, CLK], as its cells.toml sequence
        q = ugsim.logical_outputs(cell, cd)[0]
        # check the transparent/hold behaviour on the Verilog model (Icarus)
        seq = [(0, 1), (1, 1), (1, 0), (0, 0), (0, 1)]
        got = [r[q] for r in ugsim.icarus_outputs(cell, cd, seq, Path(workdir) / "icarus")]
        if got != [0, 1, 1, 1, 0]:
            raise SimError(f"{ugsim.verilog_path(cell)}: {cell} is not a D latch transparent on "
                           f"{clk} = 1 (Icarus gave {q} = {got})")
        t1 = T0 + half
        res.append((d, q, {clk: 1}, "positive_unate", dict(
            scheds={d: [(0, 0), (T0, 1), (t1, 0)], clk: [(0, 1)]},
            windows=[(T0, t1, "rise", "rise"), (t1, 2 * half, "fall", "fall")])))
        w0 = T0 + SETTLE
        w1 = w0 + half + SETTLE
        res.append((clk, q, {}, "rising_edge", dict(
            scheds={clk: [(0, 1), (T0, 0), (w0, 1), (w0 + half, 0), (w1, 1)],
                    d: [(0, 0), (T0 + SETTLE / 2, 1), (w0 + half + SETTLE / 2, 0)]},
            windows=[(w0, w0 + half, "rise", "rise"), (w1, w1 + half, "rise", "fall")])))
        return res, ins
    ins_, vecs, outs = truth(cell, cd, Path(workdir) / "icarus")
    for o in ugsim.logical_outputs(cell, cd):
        for pin, side, unate in arcs(ins_, vecs, outs, o):
            orise = "rise" if unate == "positive_unate" else "fall"
            ofall = "fall" if orise == "rise" else "rise"
            t1 = T0 + half
            sched = {pin: [(0, 0), (T0, 1), (t1, 0)]}
            sched.update({s: [(0, b)] for s, b in side.items()})
            res.append((pin, o, side, unate, dict(
                scheds=sched, windows=[(T0, t1, "rise", orise), (t1, 2 * half, "fall", ofall)])))
    return res, ins


def plan_diff(corner_name, cell, cd, desc, deck, workdir, points=None):
    """Every table point of every arc (or the spot `points` [(drive slew or cap, load)])."""
    half = max(deck.half, HALF_FAMILY.get(cd.get("in_family", cd["family"]), {}).get(corner_name, 0.0))
    arcl, ins = diff_arcs(cell, cd, desc, half, workdir)
    ci = dict(kind=cd["kind"], ins=ins, outs={}, leak=[], cd=cd, diff=True,
              seq=bool(cd.get("sequence")))
    for o in ugsim.logical_outputs(cell, cd):
        ci["outs"][o] = dict(arcs=[])
    if not cd.get("sequence"):
        ins_, vecs, outs = truth(cell, cd, Path(workdir) / "icarus")
        for o in ci["outs"]:
            ci["outs"][o]["function"] = function(ins_, vecs, outs, o)
    for pin, o, side, unate, arc in arcl:
        arc = dict(arc, pin=pin, out=o)
        kind = pin_drive(desc, cd, pin)
        xs = SLEWS_D if kind == "ramp" else DRIVE_CAPS_GATE if kind == "gate" else DRIVE_CAPS
        pts = {}
        # a family with a reference cell (DSLL VREF): one bench per instance, as in the spot
        # check; a shared VREF is disturbed by each gate on it (two instances on one VREF slowed
        # the ss delay by 14-18 % against one)
        own = bool(desc["family"][cd.get("in_family", cd["family"])].get("vref_gen"))
        if points is None:
            for i, s in enumerate(xs):
                for js in ([[j] for j in range(len(LOADS_D))] if own else [list(range(len(LOADS_D)))]):
                    tag = f"{short(cell)}_{pin}_{o}_{i}" + (f"_{js[0]}" if own else "")
                    row, _ = deck.arc_row(cell, cd, arc, s, [LOADS_D[j] for j in js], tag.lower())
                    pts.update({(i, js[k]): m for k, m in row.items()})
        else:               # spot check: the given ramp slew, or the spot shaping cap
            for n, (s, l) in enumerate(points):
                tag = f"{short(cell)}_{pin}_{o}_{n}".lower()
                row, _ = deck.arc_row(cell, cd, arc, s if kind == "ramp" else RESIM_DRIVE_CAP, [l], tag)
                pts[(s, l)] = row[0]
        ci["outs"][o]["arcs"].append(dict(pin=pin, side=side, unate=unate, pts=pts, drive=kind))
        if points is not None:
            break
    return ci          # leakage: run_static()


def plan_bias(cell, cd, deck):
    """The bias mirror: no logic, no arcs.  Static power = VDD x I(VPWR) of the cell with Iref
    (tech/sizing.toml, from an external source) into its Iref pin, its bias pins otherwise open
    (they drive gates only); the Iref source's own VDD x Iref is stated in the header."""
    fam = deck.desc["family"][cd["family"]]
    if cd["kind"] == "vref":
        return plan_vref(cell, cd, deck, fam)
    if fam.get("bias_cell") != cell:
        raise SimError(f"{ugsim.DESC_FILE}: {cell}: kind 'bias' but family {cd['family']!r} has "
                       f"bias_cell {fam.get('bias_cell')!r}")
    ports = deck.ports[cell]
    tag = short(cell)
    iref = float(ugsim.sizing_value(fam["iref"])) * 1e-6
    nets = {"VPWR": f"p_{tag}", "VPB": f"p_{tag}", "VGND": "0", "VNB": "0"}
    nets.update({p: f"b_{tag}_{p}".lower() for p in fam["bias_pins"]})
    deck.body += [f"Vp_{tag} p_{tag} 0 dc {deck.vdd}", f"I{tag}_iref vdd {nets[fam['iref_pin']]} dc {iref:g}",
                  ugsim.instance(f"u_{tag}", cell, ports, nets)]
    name = f"lk_{tag}"
    deck.op.append(f"let {name} = -i(Vp_{tag})*{deck.vdd}\nprint {name}")
    return dict(kind="bias", ins=[], outs={}, leak=[((), name)], cd=cd, iref=iref,
                bias_pins=list(fam["bias_pins"]), iref_pin=fam["iref_pin"])


def plan_vref(cell, cd, deck, fam):
    """A reference generator (dsll_vref_1): no logic, no arcs.  Static power = VDD x I(VPWR) of
    the cell on VBP of one extracted bias mirror (Iref into VBN), its output driving gates only."""
    if fam.get("vref_gen") != cell:
        raise SimError(f"{ugsim.DESC_FILE}: {cell}: kind 'vref' but family {cd['family']!r} has "
                       f"vref_gen {fam.get('vref_gen')!r}")
    tag = short(cell)
    bench = deck.e.add_bias_source(cd["family"], f"{tag}_b")
    ports = deck.ports[cell]
    nets = {k: v for k, v in {"VPWR": f"p_{tag}", "VPB": f"p_{tag}", "VGND": "0", "VNB": "0"}.items()
            if k in ports}
    nets.update({p: bench[p] for p in ports if p in bench})
    ins, outs = ugsim.verilog_ports(cell)
    for o in outs:
        nets[o] = f"o_{tag}_{o}".lower()
    deck.body += [f"Vp_{tag} p_{tag} 0 dc {deck.vdd}", ugsim.instance(f"u_{tag}", cell, ports, nets)]
    name = f"lk_{tag}"
    deck.op.append(f"let {name} = -i(Vp_{tag})*{deck.vdd}\nprint {name}")
    return dict(kind="vref", ins=[], outs={}, leak=[((), name)], cd=cd, pins_in=ins, pins_out=outs)


RESIM_DRIVE_CAP = 0.008     # pF: the spot check's shaping cap for a driven pair (off DRIVE_CAPS)


def diff_deck(corner_name, netlists=None, workdir=None):
    """(descriptions, an empty DiffDeck at the corner, its work folder)."""
    desc = ugsim.load_desc()
    workdir = Path(workdir or ugsim.BUILD / "char" / corner_name)
    return desc, DiffDeck(corner_name, desc["corner"][corner_name], desc, workdir, netlists), workdir


def run_static(corner_name, cells, netlists=None, workdir=None):
    """Static power of the dual-rail cells and the bias mirror at every input state, one op-only
    ngspice process for all of them (each state its own bench: bias mirror, drivers at DC).
    Returns {cell: [(input vector, nW)]}."""
    desc, deck, workdir = diff_deck(corner_name, netlists, workdir)
    names = {}
    for cell in cells:
        cd = ugsim.cell_desc(desc, cell)
        deck.include(cell, (netlists or {}).get(cell))
        if cd["kind"] in ("bias", "vref"):
            names[cell] = plan_bias(cell, cd, deck)["leak"]
            continue
        lin = ugsim.logical_inputs(cell, cd)
        names[cell] = deck.static_points(cell, cd, lin, short(cell).lower())
    name = f"char_{corner_name}_static"
    vals = ugsim.run_ngspice(deck.text(), workdir, name)
    where = workdir / f"{name}.log"
    return {c: [(v, ugsim.need(vals, [n], where)[n] * 1e9) for v, n in lk] for c, lk in names.items()}


def collect_diff(ci, vals, where, V):
    for o, od in ci["outs"].items():
        for a in od["arcs"]:
            res = {}
            for ij, m in a["pts"].items():
                r = {}
                for n, mm in m.items():
                    g = ugsim.need(vals, [mm["delay"], mm["trans"], mm["slew"], mm["energy"], mm["i0"]], where)
                    load = ij[1] if not isinstance(ij[1], int) else LOADS_D[ij[1]]
                    e_sup = -(g[mm["energy"]] - g[mm["i0"]] * mm["span"]) * V
                    if not mm["out_diff"] and mm["out_edge"] == "rise":
                        e_sup -= load * 1e-12 * V * V
                    r[mm["out_edge"]] = dict(delay=g[mm["delay"]] * 1e9, trans=g[mm["trans"]] * 1e9,
                                  slew=g[mm["slew"]] * 1e9, energy=e_sup * 1e12)
                    for p, (q, v0, v1) in mm["caps"].items():
                        gq = ugsim.need(vals, [q, v0, v1], where)
                        dv = gq[v1] - gq[v0]
                        if abs(dv) > 1e-3:     # C = charge into the pin / its voltage step
                            r.setdefault("cap", {})[(p, "rise" if dv > 0 else "fall")] = \
                                abs(gq[q] / dv) * 1e12
                res[ij] = r
            a["res"] = res


# ---------------------------------------------------------------- latch setup / hold (issue 5)
# The latch (cells.toml `sequence`, transparent while CLK = 1) closes on the falling CLK edge
# (CLK_N rising).  One bench instance per D-to-CLK offset x = t(CLK crossing) - t(D crossing)
# (both read at the cell's pins as the zero crossing of the pair), each with its own bias mirror
# and its own fscl_in_1 -> fscl_buf_1 chains on D and CLK (DiffDeck.inputs), shaping cap 0, Q
# loaded by LOADS_D[0].  Before the D edge the latch holds `old` (transparent, D = old since t = 0).
# Pass criteria, read on the differential Q = Q - Q_N, S = |Q| before the D edge:
#   setup (the new value is latched): Q ends (SH_HOLD after the clock edge) on the new side
#         with >= 50 % of S, and the D -> Q delay (zero crossings) is no more than SH_PUSHOUT
#         over the transparent D -> Q delay of the same bench (the reference instance,
#         x = SH_REF): the 10 % push-out criterion of the commercial characterisers.
#   hold  (the old value is kept): Q stays on the old side with >= 50 % of S over the whole
#         run (a receiving pair switches at the zero crossing; 50 % keeps half the swing as margin).
# Both margins are continuous in x: the constraint is their zero, linearly interpolated between
# the nearest failing and passing instances once these are at most SH_RES apart (rounds of two
# instances, SH_RES/2 either side of the estimate, after a coarse round over SH_COARSE).
SH_COARSE = [-0.4, -0.2, 0.0, 0.2, 0.4]     # ns, x as scheduled at the CMOS sources
SH_REF = 1.0            # ns: D this long before the closing edge: the transparent D -> Q delay
SH_RES = 0.02           # ns: the final bracket (failing - passing instance) is at most this wide
SH_ROUNDS = 4           # refining rounds after the coarse one
SH_PUSHOUT = 1.10
SH_TC = 1.5e-9          # the CMOS source's CLK falling edge
SH_HOLD = {"tt": 1.5e-9, "ss": 2e-9}         # run lasts SH_TC + this
SH_Q0 = 0.4e-9          # Q before any D edge (the earliest scheduled D edge: SH_TC - SH_REF)


def sh_point(deck, cell, cd, edge, x, tag):
    """One instance: D goes old -> new (edge 'rise': 0 -> 1) at SH_TC - x, CLK falls at SH_TC.
    Returns the meas names."""
    d, clk = ugsim.logical_inputs(cell, cd)
    q = ugsim.logical_outputs(cell, cd)[0]
    old = 0 if edge == "rise" else 1
    tend = SH_TC + SH_HOLD.get(deck.cn, max(SH_HOLD.values()))
    sch = {d: [(0.0, old), (SH_TC - x * 1e-9, 1 - old)], clk: [(0.0, 1), (SH_TC, 0)]}
    bench, drv, _ = deck.inputs(cd, tag, sch, {d: 0.0, clk: 0.0}, 1)
    nets, _ = deck.dut(cell, tag, bench, drv[0], LOADS_D[0], set())
    eq, _ = deck.sig(cd, nets, q)
    ed, _ = deck.sig(cd, nets, d)
    ec, _ = deck.sig(cd, nets, clk)
    n = {k: f"{k}_{tag}" for k in ("q0", "qe", "qmn", "qmx", "td", "tc", "tq")}
    deck.meas += [f"meas tran {n['q0']} find {eq} at={SH_Q0:.6g}",
                  f"meas tran {n['qe']} find {eq} at={tend:.6g}",
                  f"meas tran {n['qmn']} min {eq} from={SH_Q0:.6g} to={tend:.6g}",
                  f"meas tran {n['qmx']} max {eq} from={SH_Q0:.6g} to={tend:.6g}",
                  f"meas tran {n['td']} when {ed}=0 cross=1",
                  f"meas tran {n['tc']} when {ec}=0 cross=1",
                  f"meas tran {n['tq']} when {eq}=0 cross=LAST"]
    if x == SH_REF:     # the slews of the table indices: D's edge, CLK's falling edge
        _, n["sd"] = deck.edge_meas(f"d{tag}", ed, True, edge, SH_TC - x * 1e-9, tend)
        _, n["sc"] = deck.edge_meas(f"c{tag}", ec, True, "fall", SH_TC, tend)
    deck.tstop = max(deck.tstop, tend)
    return n


def sh_margins(vals, n, edge, dref=None):
    """(measured x ns, setup margin, hold margin, D -> Q delay ns) of one instance."""
    g = {k: vals.get(v.lower()) for k, v in n.items()}
    for k in ("q0", "qe", "qmn", "qmx", "td", "tc"):
        if g[k] is None:
            return None
    s = abs(g["q0"])
    new = 1 if edge == "rise" else -1
    x = (g["tc"] - g["td"]) * 1e9
    dq = (g["tq"] - g["td"]) * 1e9 if g["tq"] is not None else None
    if new * g["qe"] >= 0.5 * s and dq is not None:
        ms = (SH_PUSHOUT * dref - dq) / dref if dref else 0.0
    else:
        ms = float("-inf")
    mh = (-new * (g["qmn"] if new < 0 else g["qmx"])) / s - 0.5
    return x, ms, mh, dq


def sh_bracket(pts, kind):
    """(failing x, its margin, passing x, its margin) around the boundary, or None.
    setup passes for large x (D early), hold for small x (D late)."""
    k = 1 if kind == "setup" else 2
    ps = sorted(pts, key=lambda p: p[0])
    if kind == "setup":     # the first x from which every larger x passes
        i = len(ps)
        while i > 0 and ps[i - 1][k] >= 0:
            i -= 1
        if i == 0 or i == len(ps):
            return None
        return ps[i - 1][0], ps[i - 1][k], ps[i][0], ps[i][k]
    i = 0
    while i < len(ps) and ps[i][k] >= 0:
        i += 1
    if i == 0 or i == len(ps):
        return None
    return ps[i][0], ps[i][k], ps[i - 1][0], ps[i - 1][k]


def sh_zero(b):
    xf, mf, xp, mp = b
    if mf == float("-inf"):
        return xp
    return xf + (xp - xf) * (0 - mf) / (mp - mf)


def run_setup_hold(corner_name, cell, netlists=None, workdir=None):
    """Setup and hold of the latch at its closing (falling CLK) edge, both D edges.  Returns
    dict(rise/fall: dict(setup, hold, d_slew, clk_slew, dq_ref, points), rounds)."""
    desc = ugsim.load_desc()
    corner = desc["corner"][corner_name]
    cd = ugsim.cell_desc(desc, cell)
    workdir = Path(workdir or ugsim.BUILD / "char" / corner_name)
    pts = {e: [] for e in ("rise", "fall")}
    ref = {}
    shift = {}
    todo = {(e, k): None for e in pts for k in ("setup", "hold")}
    for rnd in range(SH_ROUNDS + 1):
        deck = DiffDeck(corner_name, corner, desc, workdir, netlists)
        deck.include(cell, (netlists or {}).get(cell))
        names = []
        for e in pts:
            if rnd == 0:
                xs = SH_COARSE + [SH_REF]
            else:
                xs = []
                for k in ("setup", "hold"):
                    b = todo[(e, k)]
                    if b is not None and abs(b[2] - b[0]) > SH_RES:
                        z = sh_zero(b) if b[1] != float("-inf") else (b[0] + b[2]) / 2
                        # keep new points strictly inside the bracket
                        lo, hi = sorted((b[0], b[2]))
                        for dx in (-SH_RES / 2, SH_RES / 2):
                            xs.append(min(max(z + dx, lo + SH_RES / 4), hi - SH_RES / 4) - shift[e])
            for m, x in enumerate(xs):
                names.append((e, x, sh_point(deck, cell, cd, e, round(x, 6), f"sh{rnd}_{e[0]}{m}")))
        if not names:
            break
        name = f"char_{corner_name}_{short(cell)}_sh{rnd}"
        vals = ugsim.run_ngspice(deck.text(), workdir, name)
        where = workdir / f"{name}.log"
        if rnd == 0:
            for e in pts:
                n = next(nn for ee, x, nn in names if ee == e and x == SH_REF)
                r = sh_margins(vals, n, e)
                if r is None or r[3] is None:
                    raise SimError(f"{where}: {cell}: the reference instance (D {SH_REF} ns before "
                                   f"the closing edge) gave no D -> Q crossing")
                g = ugsim.need(vals, [n["sd"], n["sc"]], where)
                ref[e] = dict(dq_ref=r[3], d_slew=g[n["sd"]] * 1e9, clk_slew=g[n["sc"]] * 1e9)
        for e, x, n in names:
            r = sh_margins(vals, n, e, ref[e]["dq_ref"])
            if r is None:
                raise SimError(f"{where}: {cell}: no D/CLK crossing or Q level for {n['q0']}")
            pts[e].append(r)
            if rnd == 0:
                shift.setdefault(e, []).append(r[0] - x)
        if rnd == 0:
            shift = {e: sum(v) / len(v) for e, v in shift.items()}
        for key in todo:
            todo[key] = sh_bracket(pts[key[0]], key[1])
            if todo[key] is None:
                raise SimError(f"{where}: {cell}: no {key[1]} boundary for a {key[0]} D edge within "
                               f"x = {min(p[0] for p in pts[key[0]]):.3g} .. "
                               f"{max(p[0] for p in pts[key[0]]):.3g} ns")
    for key, b in todo.items():
        if abs(b[2] - b[0]) > SH_RES:
            raise SimError(f"{workdir}: {cell}: {key[1]} ({key[0]} D edge) still bracketed by "
                           f"{abs(b[2] - b[0]) * 1e3:.0f} ps after {SH_ROUNDS} rounds")
    res = {}
    for e in pts:
        # setup: D at least x_s before the edge; hold: D stable until -x_h after it
        res[e] = dict(ref[e], setup=sh_zero(todo[(e, "setup")]), hold=-sh_zero(todo[(e, "hold")]),
                      points=sorted(pts[e]))
    return res


# ---------------------------------------------------------------- bias-pin capacitance
BIASCAP_F = 1e6         # Hz: small-signal AC at the DC operating point


def run_biascap(corner_name, cells, netlists=None, workdir=None):
    """Capacitance of every bias input pin (VBN, VBP, VREF of the dual-rail cells, VBP of the
    reference generator) at its operating point: one instance per (cell, pin, input state: all
    inputs 0, all 1) on its own bench (bias mirror, VREF, inputs held by their drivers at DC), a
    0 V source with AC 1 V in series with that pin only; C = Im(I / V(pin)) / (2 pi f) at
    BIASCAP_F.  One op + ac ngspice process.  Returns {cell: {pin: pF}} (the larger state)."""
    desc, deck, workdir = diff_deck(corner_name, netlists, workdir)
    names = {}
    for cell in cells:
        cd = ugsim.cell_desc(desc, cell)
        deck.include(cell, (netlists or {}).get(cell))
        ports = deck.ports[cell]
        if cd["kind"] == "vref":
            pins, states, lin = [p for p in ugsim.verilog_ports(cell)[0] if p in ports], [()], []
        elif is_diff(cd):
            pins, lin = list(cd.get("bias") or []), ugsim.logical_inputs(cell, cd)
            states = [tuple([b] * len(lin)) for b in (0, 1)]
            if cd.get("sequence"):      # the latch: transparent (CLK = 1), a defined state
                states = [tuple([b] * (len(lin) - 1) + [1]) for b in (0, 1)]
        else:
            continue
        # one bench per cell (bias mirror, VREF, the inputs' drivers at 0 and at 1, DC), one
        # instance per (pin, state): the other sources' AC reaches a bench net only through the
        # mirror's low impedance (63 nA x its kohms against 1 V), and V(pin) is read anyway
        tag0 = f"bc_{short(cell)}".lower()
        if cd["kind"] == "vref":
            bench, drvs = deck.e.add_bias_source(cd["family"], tag0), {(): {}}
        else:
            fam, bench = deck.bench(cd, tag0)
            drvs, one = {}, {}
            for s in states:
                drvs[s] = {}
                for pin, b in zip(lin, s):
                    if (pin, b) not in one:
                        one[(pin, b)] = deck.drive(cd, fam, pin, [(0.0, b)], 0.0, f"{tag0}_{pin}{b}",
                                                   bench, 1)[1][0]
                    drvs[s].update(one[(pin, b)])
        for p in pins:
            if p not in bench:
                raise SimError(f"{ugsim.DESC_FILE}: {cell}: bias pin {p} has no bench net")
            for s in states:
                tag = f"{tag0}_{p}_{''.join(map(str, s))}".lower()
                pwr = f"p_{tag}"
                nets = {k: v for k, v in {"VPWR": pwr, "VPB": pwr, "VGND": "0", "VNB": "0"}.items()
                        if k in ports}
                nets.update({k: v for k, v in bench.items() if k in ports})
                nets.update(drvs[s])
                pin_net = f"{tag}_pin"
                nets[p] = pin_net
                for o in ugsim.verilog_ports(cell)[1]:
                    nets[o] = f"o_{tag}_{o}".lower()
                deck.body += [f"Vp_{tag} {pwr} 0 dc {deck.vdd}", f"Vc_{tag} {bench[p]} {pin_net} dc 0 ac 1",
                              ugsim.instance(f"u_{tag}", cell, ports, nets)]
                nm = f"c_{tag}"
                deck.op.append(f"let {nm} = imag(i(Vc_{tag}) / v({pin_net})) / (2*pi*{BIASCAP_F:g})*1e12")
                deck.op.append(f"print {nm}")
                names.setdefault(cell, {}).setdefault(p, []).append(nm)
    deck.op.insert(0, f"ac lin 1 {BIASCAP_F:g} {BIASCAP_F:g}")
    name = f"char_{corner_name}_biascap"
    text = deck.text()
    if "set noaskquit\nop\n" not in text:
        raise SimError(f"{workdir / name}.sp: no op line to replace by the ac analysis")
    # the ac analysis computes its own operating point: no separate op (half the run time)
    vals = ugsim.run_ngspice(text.replace("set noaskquit\nop\n", "set noaskquit\n", 1), workdir, name)
    where = workdir / f"{name}.log"
    out = {}
    for cell, d in names.items():
        for p, ns in d.items():
            g = ugsim.need(vals, ns, where)
            out.setdefault(cell, {})[p] = max(g.values())
    return out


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
         "   Physical-only cells (decap, fill, tap) are in the LEF only.",
         "   Dual-rail cells (FSCL, CVSL, DSLL pins P/P_N; sim/char/README.md): a pair's signal is the",
         "   difference P - P_N; the 50 % thresholds below are its zero crossing (50 % of the",
         "   differential swing: the point where the receiving pair switches, independent of the",
         "   common mode and of the reduced swing), the 20/80 % slew thresholds are 20/80 % of the",
         "   differential step between the levels before and after the edge; both pins of a pair",
         "   carry the same arcs (sense inverted on the complement).  Single-ended CMOS pins",
         "   (fscl_in A, fscl_out Y): 50 % and 20-80 % of VDD.  FSCL/DSLL pairs are driven by the",
         "   extracted driver cells (fscl_in_1 -> fscl_buf_1, dsll_inv_1) biased by one extracted",
         "   fscl_bias_1 (Iref = tech/sizing.toml bias.iref_ua): their table index_1 is the slew",
         f"   measured at the cell's pins (per table); a 3x{len(LOADS_D)} grid (DSLL 5x{len(LOADS_D)}), load on each output pin.",
         "   Dual-rail internal energy = supply energy above the static current over the edge",
         "   (the static current is leakage_power).  Bias pins (VBN, VBP, VREF; dsll_vref_1 VBP):",
         f"   inputs without arcs, capacitance = Im(I/V)/(2 pi f) of a {BIASCAP_F / 1e6:g} MHz AC",
         "   source in series with the pin at its operating point (the larger of inputs all 0 /",
         "   all 1; the latch with CLK = 1); fscl_bias_1 leakage excludes the external Iref.",
         "   Latch fscl_latch_1 (transparent on CLK = 1): setup/hold of D at the closing edge",
         "   (CLK falling: setup_falling/hold_falling; CLK_N rising: setup_rising/hold_rising), D_N",
         "   the same with rise/fall swapped (D_N rises when D falls).  Offset D -> CLK between the",
         "   pairs' zero crossings at the pins; setup = smallest offset at which Q takes the new",
         f"   value with a D -> Q delay within {SH_PUSHOUT - 1:.0%} of the transparent one (push-out),",
         "   hold = time after the edge before which D may not change without Q leaving 50 % of",
         f"   its swing on the old side; zero of each margin interpolated within a {SH_RES * 1e3:g} ps bracket;",
         "   1x1 tables at the measured slews of the fan-out-of-one driver chain, Q load 0.5 fF. */",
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
         "    index_2 (\"" + ", ".join(fmt(s) for s in LOADS) + "\");", "  }",
         ]
    for n1 in sorted({len(SLEWS_D), len(DRIVE_CAPS), len(DRIVE_CAPS_GATE)}):
        # dual-rail templates by shape; every table gives its own index_1 (the measured slews)
        t = f"tbl_{n1}x{len(LOADS_D)}"
        i1 = ", ".join(fmt(0.1 * (k + 1)) for k in range(n1))
        for kind, var in (("lu_table_template", "input_net_transition"),
                          ("power_lut_template", "input_transition_time")):
            L += [f"  {kind} ({t}) {{", f"    variable_1 : {var};",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 (\"{i1}\");",
                  "    index_2 (\"" + ", ".join(fmt(s) for s in LOADS_D) + "\");", "  }"]
    if any(ci.get("setup_hold") for ci in info.values()):
        # latch setup/hold: 1 x 1 (the measured CLK and D slews of the setup/hold bench)
        L += ["  lu_table_template (tbl_sh_1x1) {", "    variable_1 : related_pin_transition;",
              "    variable_2 : constrained_pin_transition;", "    index_1 (\"0.5\");",
              "    index_2 (\"0.5\");", "  }"]
    for cell, ci in info.items():
        if ci.get("diff") or ci["kind"] in ("bias", "vref"):
            L += diff_cell(cell, ci, areas[cell])
            continue
        ins = ci["ins"]
        L += cell_head(cell, ci, areas[cell])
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


def table_d(name, idx1, rows, indent="        "):
    vals = ", \\\n".join(f"{indent}  \"" + ", ".join(fmt(v) for v in r) + "\"" for r in rows)
    return [f"{indent}{name} (\"tbl_{len(idx1)}x{len(LOADS_D)}\") {{",
            f"{indent}  index_1 (\"" + ", ".join(fmt(s) for s in idx1) + "\");",
            f"{indent}  index_2 (\"" + ", ".join(fmt(c) for c in LOADS_D) + "\");",
            f"{indent}  values ( \\\n{vals} );", f"{indent}}}"]


FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def cell_head(cell, ci, area):
    """Liberty lines opening a cell: area, leakage (mean and per input state), power pins."""
    leak = [x for _, x in ci["leak"]]
    L = [f"  cell (\"{cell}\") {{", f"    area : {fmt(area)};",
         f"    cell_leakage_power : {fmt_leak(sum(leak) / len(leak))};"]
    for v, x in ci["leak"]:
        when = "&".join(n if b else f"!{n}" for n, b in zip(ci["ins"], v))
        L += ["    leakage_power () {", f"      value : {fmt_leak(x)};"] + \
             ([f"      when : \"{when}\";"] if when else []) + ["    }"]
    return L + ["    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }",
                "    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }",
                "    pg_pin (VPB) { voltage_name : VPB; pg_type : nwell; }",
                "    pg_pin (VNB) { voltage_name : VNB; pg_type : pwell; }"]


def diff_cell(cell, ci, area):
    """Liberty text of a dual-rail cell or the bias mirror."""
    cd = ci["cd"]
    pairs = cd.get("pairs") or {}
    ins = ci["ins"]
    L = cell_head(cell, ci, area)
    if ci["kind"] == "bias":
        # no logic: the reference node (Iref in, VBN out) and VBP, both static bias nets
        for p in ci["bias_pins"]:
            L += [f"    pin (\"{p}\") {{", "      direction : " +
                  ("inout;" if p == ci["iref_pin"] else "output;"),
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
        return L + ["  }"]
    if ci["kind"] == "vref":
        # no logic: VBP in (a bias net), the reference voltage out (a static net)
        bc = ci.get("bias_cap") or {}
        for p, d in [(p, "input") for p in ci["pins_in"]] + [(p, "output") for p in ci["pins_out"]]:
            if d == "input" and p not in bc:
                raise SimError(f"{cell}: no capacitance measured on bias input {p}")
            L += [f"    pin (\"{p}\") {{", f"      direction : {d};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"] + \
                 ([f"      capacitance : {fmt(bc[p])};"] if d == "input" else []) + ["    }"]
        return L + ["  }"]
    seq = ci.get("seq")
    if seq:
        d, clk = ins
        q = next(iter(ci["outs"]))
        L += [f"    latch (\"IQ\", \"IQN\") {{", f"      enable : \"{clk}\";", f"      data_in : \"{d}\";", "    }"]
    # input pins: capacitance from the table point CAP_POINT_D of an arc from the pin
    caps = {}
    for od in ci["outs"].values():
        for a in od["arcs"]:
            r = a["res"].get(CAP_POINT_D) or next(iter(a["res"].values()))
            for (p, e), c in (r.get("cap") or {}).items():
                caps.setdefault(p, {}).setdefault(e, []).append(c)
    for pin in ins:
        for p in [pin] + ([pairs[pin]] if pin in pairs else []):
            if p not in caps:
                raise SimError(f"{cell}: no capacitance measured on input {p}")
            # a clock pin of the latch is measured on its rising edges only (its arcs)
            r = max(caps[p].get("rise") or caps[p]["fall"])
            f = max(caps[p].get("fall") or caps[p]["rise"])
            L += [f"    pin (\"{p}\") {{", "      direction : input;",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;",
                  f"      capacitance : {fmt((r + f) / 2)};", f"      rise_capacitance : {fmt(r)};",
                  f"      fall_capacitance : {fmt(f)};"] + \
                 (["      clock : true;"] if seq and pin == ins[1] else []) + \
                 (constraint_groups(ci, ins[1], pairs[ins[1]], p != pin) if seq and pin == ins[0] else []) + \
                 ["    }"]
    bc = ci.get("bias_cap") or {}
    for b in cd.get("bias") or []:
        if b not in bc:
            raise SimError(f"{cell}: no capacitance measured on bias pin {b}")
        L += [f"    pin (\"{b}\") {{", "      direction : input;",
              "      related_power_pin : VPWR;", "      related_ground_pin : VGND;",
              f"      capacitance : {fmt(bc[b])};", "    }"]
    for o, od in ci["outs"].items():
        comp = pairs.get(o)
        fn = "IQ" if seq else od["function"]
        fn_n = "IQN" if seq else f"!({od['function']})"
        for opin, f, flip in ((o, fn, False), (comp, fn_n, True)):
            if opin is None:
                continue
            L += [f"    pin (\"{opin}\") {{", "      direction : output;", f"      function : \"{f}\";",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;",
                  f"      max_capacitance : {fmt(LOADS_D[-1])};"]
            for a in od["arcs"]:
                n1 = len(SLEWS_D if a["drive"] == "ramp" else DRIVE_CAPS_GATE if a["drive"] == "gate" else DRIVE_CAPS)

                def grid(edge, key, a=a, n1=n1):
                    return [[a["res"][(i, j)][edge][key] for j in range(len(LOADS_D))] for i in range(n1)]

                def idx(edge, a=a, n1=n1):
                    if a["drive"] == "ramp":
                        return SLEWS_D
                    return [sum(a["res"][(i, j)][edge]["slew"] for j in range(len(LOADS_D))) / len(LOADS_D)
                            for i in range(n1)]
                re_, fe = ("fall", "rise") if flip else ("rise", "fall")
                rel = [a["pin"]] + ([pairs[a["pin"]]] if a["pin"] in pairs else [])
                for k, rp in enumerate(rel):
                    L += ["      timing () {", f"        related_pin : \"{rp}\";"]
                    if a["unate"] == "rising_edge":
                        L.append(f"        timing_type : {'rising_edge' if k == 0 else 'falling_edge'};")
                    else:
                        u = a["unate"]
                        if flip != (k == 1):
                            u = FLIP[u]
                        L.append(f"        timing_sense : {u};")
                    if a["side"]:
                        L.append("        when : \"" + "&".join(n if b else f"!{n}" for n, b in a["side"].items()) + "\";")
                    L += table_d("cell_rise", idx(re_), grid(re_, "delay"))
                    L += table_d("rise_transition", idx(re_), grid(re_, "trans"))
                    L += table_d("cell_fall", idx(fe), grid(fe, "delay"))
                    L += table_d("fall_transition", idx(fe), grid(fe, "trans"))
                    L += ["      }"]
                if not flip:    # the pair's energy once, on the true output
                    L += ["      internal_power () {", f"        related_pin : \"{a['pin']}\";"]
                    L += table_d("rise_power", idx("rise"), grid("rise", "energy"))
                    L += table_d("fall_power", idx("fall"), grid("fall", "energy"))
                    L += ["      }"]
            L += ["    }"]
    return L + ["  }"]


def constraint_groups(ci, clk, clk_n, comp):
    """Setup and hold of the latch's data pin (comp: its complement pin, whose rising edge is
    the D falling edge) at the closing edge: CLK falling (setup_falling / hold_falling) and
    CLK_N rising (setup_rising / hold_rising), the same measured values."""
    sh = ci.get("setup_hold")
    if not sh:
        raise SimError("latch without setup/hold results")
    L = []
    for rel, kind in ((clk, "falling"), (clk_n, "rising")):
        for c in ("setup", "hold"):
            L += ["      timing () {", f"        related_pin : \"{rel}\";", f"        timing_type : {c}_{kind};"]
            for ce, de in (("rise", "fall" if comp else "rise"), ("fall", "rise" if comp else "fall")):
                r = sh[de]
                L += [f"        {ce}_constraint (\"tbl_sh_1x1\") {{", f"          index_1 (\"{fmt(r['clk_slew'])}\");",
                      f"          index_2 (\"{fmt(r['d_slew'])}\");", f"          values ( \"{fmt(r[c])}\" );",
                      "        }"]
            L += ["      }"]
    return L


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
        ugsim.need_tools(ngspice=True, icarus=True)     # before any deck is built
        n_jobs = char_jobs()
        desc = ugsim.load_desc()
        if corner not in desc.get("corner", {}):
            raise SimError(f"{ugsim.DESC_FILE}: no corner {corner}")
        deck, info = run(corner, jobs=n_jobs)
        text = liberty(corner, deck, info, cell_areas(list(info)))
    except (SimError, tools.ToolError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"char: {corner}: {len(info)} cells -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
