"""Extracted-netlist electrical test of every cell at every corner (issue 5).

  python sim/extract/electrical.py extract CELL          Magic R+C extraction -> build/extract/CELL/
  python sim/extract/electrical.py run [--corner C ...]  simulate, write reports/electrical.{csv,md}

One ngspice process per corner simulates every cell of the library (each with its own sources),
so the ~3 s model load is paid once per corner.

Logic cells: the sequence of every input combination (up, then back down) with 100 ps linear
edges, 2 ns per vector (4 ns at ss), one same-family gate (an extracted cmos_inv_1 instance) on
every output; the level 50 ps before the end of each vector is read as 1 at or above vhigh_frac
x VDD, 0 at or below vlow_frac x VDD, undetermined in between, and compared with the output of
the Verilog model simulated by Icarus on the same sequence.  min_swing_mv = the lowest '1' minus
the highest '0' over the sequence (sign(X - X_N) and |X - X_N| for differential outputs).
No-logic cells: see cells.toml (tie levels, decap capacitance and leakage, fill/tap leakage)."""
import argparse
import csv
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ugsim  # noqa: E402
from ugsim import SimError  # noqa: E402
from ug130 import tools  # noqa: E402  (src/ is on the path through ugsim)
from ug130.tools import ToolError  # noqa: E402

TMAX = 50e-12           # largest transient step (the sample points sit 50 ps before each edge)
EDGE = 100e-12          # input edge, linear ramp 0-100 %
SAMPLE_BEFORE = 50e-12  # sample the outputs this long before the next vector
PERIOD = {"tt": 2e-9, "ss": 4e-9}
AC_F = 1e6              # decap capacitance: C = |Im I| / (2 pi f) at 1 MHz, 1 V AC on VPWR


def _n(cell, pin):
    return f"{cell.replace('ug130_cml__', 'c_')}__{pin}".lower()


def rails(cell, ports, pwr="vdd", gnd="0"):
    return {"VPWR": pwr, "VPB": pwr, "VGND": gnd, "VNB": gnd}


class Deck:
    """Builds one corner's deck; keeps what every printed name means."""

    def __init__(self, desc, corner_name, netlists):
        self.desc, self.cn = desc, corner_name
        self.corner = desc["corner"][corner_name]
        self.vdd = self.corner["vdd"]
        self.netlists = netlists
        self.includes, self.body, self.op, self.meas, self.ac = [], [], [], [], []
        self.ports = {}
        self.plan = {}          # cell -> what to check, filled by add_*
        self.period = PERIOD.get(corner_name, 4e-9)
        self.tstop = 0.0
        self._sch = set()

    def include(self, cell):
        if cell in self.ports:
            return self.ports[cell]
        path = Path(self.netlists.get(cell, ugsim.ext_path(cell))).resolve()
        if not path.exists():
            raise SimError(f"{path}: no extracted netlist for {cell} (run make sim)")
        self.ports[cell] = ugsim.subckt_ports(path, cell)
        self.includes.append(f'.include "{path}"')
        return self.ports[cell]

    def include_schematic(self, cell, workdir):
        if cell in self._sch:
            return
        src = ugsim.ROOT / "cells" / "spice" / f"{cell}.spice"
        from ug130.netlist import render      # <cell>.spice, or <cell>.spice.in with the sizes
        try:
            text = render(cell)
        except (FileNotFoundError, KeyError) as e:
            raise SimError(str(e))
        text = text.replace(f".subckt {cell} ", f".subckt {cell}__sch ")
        if f"{cell}__sch" not in text:
            raise SimError(f"{src}: no .subckt {cell}")
        dst = Path(workdir).resolve() / f"{cell}__sch.spice"
        dst.write_text(text)
        self.includes.append(f'.include "{dst}"')
        self._sch.add(cell)

    def include_wiring(self, cell, workdir):
        """The extracted netlist without its transistors: wiring R and C only, to separate the
        capacitance of the decap's devices from that of its rails."""
        src = Path(self.netlists.get(cell, ugsim.ext_path(cell))).resolve()
        lines = []
        for line in src.read_text().splitlines():
            w = line.split()
            if w and w[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__") for t in w):
                continue
            if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
                line = line.replace(f" {cell} ", f" {cell}__wire ", 1)
            lines.append(line)
        dst = Path(workdir).resolve() / f"{cell}__wire.spice"
        dst.write_text("\n".join(lines) + "\n")
        self.includes.append(f'.include "{dst}"')

    def fam_nets(self, cell, ports, bench):
        """Rails plus, for a biased family, the bench's own VBN/VBP nets on the bias pins."""
        nets = rails(cell, ports)
        for pin, net in (bench or {}).items():
            if pin in ports:
                nets[pin] = net
        return nets

    def add_bias_source(self, family, tag):
        """One extracted bias-mirror instance fed by Iref (tech/sizing.toml) per bench; returns
        {bias pin: net}.  The family's gates are biased by it, never by ideal sources."""
        fam = self.desc["family"][family]
        if not fam.get("bias_cell"):
            return {}
        bc = fam["bias_cell"]
        ports = self.include(bc)
        iref = float(ugsim.sizing_value(fam["iref"])) * 1e-6
        bench = {pin: f"{tag}_{pin}".lower() for pin in fam["bias_pins"]}
        nets = rails(bc, ports)
        nets.update(bench)
        ref = bench[fam["iref_pin"]]
        self.body.append(f"I{tag}_iref vdd {ref} dc {iref:g}")
        self.body.append(ugsim.instance(f"{tag}_bias", bc, ports, nets))
        return bench

    def add_load(self, family, net, tag, comp=None, bench=None):
        """One same-family gate on an output (on an output pair for a differential family)."""
        fam = self.desc["family"][family]
        lc = fam["load_cell"]
        ports = self.include(lc)
        nets = self.fam_nets(lc, ports, bench)
        _, louts = ugsim.verilog_ports(lc)
        nets[fam["load_pin"]] = net
        if fam.get("differential"):
            if comp is None:
                raise SimError(f"{ugsim.DESC_FILE}: output {net} of a differential family has no "
                               "complement pin in `pairs`")
            nets[fam["load_pin_n"]] = comp
        for o in louts:
            nets[o] = f"{net}_ld_{o}".lower()
        self.body.append(ugsim.instance(f"ld_{tag}", lc, ports, nets))

    def add_driver(self, family, cmos_net, out, out_n, tag, bench):
        """A differential input pair driven by real cells from a CMOS PWL source: the family's
        CMOS-to-differential converter, then one same-family buffer (realistic levels and edges)."""
        fam = self.desc["family"][family]
        cv, bf = fam["driver_in"], fam["driver_buf"]
        mid = (f"{tag}_c", f"{tag}_cn")
        for k, (c, ins, outs) in enumerate(((cv, {"A": cmos_net}, mid),
                                            (bf, {"A": mid[0], "A_N": mid[1]}, (out, out_n)))):
            ports = self.include(c)
            nets = self.fam_nets(c, ports, bench)
            nets.update(ins)
            nets["X"], nets["X_N"] = outs
            self.body.append(ugsim.instance(f"{tag}_drv{k}", c, ports, nets))

    def pwl(self, net, bits, inv, T):
        """A PWL source on `net`: level (bit ^ inv) x VDD per vector of T, EDGE linear edges."""
        pts, prev = [], None
        for j, b in enumerate(bits):
            lvl = (b ^ inv) * self.vdd
            if prev is None:
                pts.append((0.0, lvl))
            elif lvl != prev:
                pts += [(j * T, prev), (j * T + EDGE, lvl)]
            prev = lvl
        return f"V{net} {net} 0 pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in pts) + ")"

    def driver_gate_inverts(self, family, workdir):
        """1 if the family's driver gate inverts (X = not A per its Verilog model, Icarus), 0 if it
        buffers; anything else is an error."""
        g = self.desc["family"][family]["driver_gate"]
        gd = {"pairs": {"A": "A_N", "X": "X_N"}}
        out = [o["X"] for o in ugsim.icarus_outputs(g, gd, [(0,), (1,)], Path(workdir) / "icarus")]
        if out not in ([1, 0], [0, 1]):
            raise SimError(f"{ugsim.verilog_path(g)}: driver gate of family {family!r} is neither "
                           f"a buffer nor an inverter (X = {out} for A = 0, 1)")
        return out[0]

    def add_driver_gate(self, family, src, out, tag, bench):
        fam = self.desc["family"][family]
        g = fam["driver_gate"]
        ports = self.include(g)
        nets = self.fam_nets(g, ports, bench)
        nets.update({"A": src[0], "A_N": src[1], "X": out[0], "X_N": out[1]})
        self.body.append(ugsim.instance(f"{tag}_drv", g, ports, nets))

    def add_vref(self, family, tag, bench, workdir):
        """ONE extracted instance of the family's reference-generator cell (cells.toml `vref_gen`,
        a library cell of kind "vref": ug130_cml__dsll_vref_1) fed by the bench's VBP (from the one
        extracted bias cell); returns bench + {vref_pin: net}.  No ideal source on VREF."""
        fam = self.desc["family"][family]
        gen = fam["vref_gen"]
        gd = self.desc.get("cell", {}).get(gen)
        if gd is None or gd.get("kind") != "vref":
            raise SimError(f"{ugsim.DESC_FILE}: family {family!r}: vref_gen {gen!r} is not a cell "
                           "described with kind = \"vref\"")
        if "VBP" not in bench:
            raise SimError(f"{ugsim.DESC_FILE}: family {family!r}: vref_gen needs a bias_cell with VBP")
        vpin = fam["vref_pin"]
        ports = self.include(gen)
        for p in ("VBP", vpin):
            if p not in ports:
                raise SimError(f"{ugsim.ext_path(gen)}: {gen} has no port {p} (ports {ports})")
        out = dict(bench)
        out[vpin] = f"{tag}_{vpin}".lower()
        nets = {k: n for k, n in rails(gen, ports).items() if k in ports}
        nets.update({"VBP": bench["VBP"], vpin: out[vpin]})
        self.body.append(ugsim.instance(f"{tag}_vref", gen, ports, nets))
        return out

    # -- logic
    def add_logic(self, cell, cd, workdir):
        fam = self.desc["family"][cd["family"]]
        ports = self.include(cell)
        pairs = cd.get("pairs") or {}
        lin, lout = ugsim.logical_inputs(cell, cd), ugsim.logical_outputs(cell, cd)
        seq = ugsim.cell_sequence(cell, cd)
        expect = ugsim.icarus_outputs(cell, cd, seq, Path(workdir) / "icarus")
        # the inputs' family (drivers, bias) may differ from the outputs' (a restorer: FSCL in,
        # CMOS out): `in_family`, by default the cell's family
        ifn = cd.get("in_family", cd["family"])
        if ifn not in self.desc["family"]:
            raise SimError(f"{ugsim.DESC_FILE}: {cell}: in_family {ifn!r} not described")
        ifam = self.desc["family"][ifn]
        tag = _n(cell, "b")
        bench = self.add_bias_source(ifn, tag) if ifam.get("bias_cell") else {}
        if ifam.get("vref_gen"):
            bench = self.add_vref(ifn, tag, bench, workdir)
        missing = [p for p in cd.get("bias") or [] if p not in bench]
        if missing:
            raise SimError(f"{ugsim.DESC_FILE}: {cell}: bias pins {missing} but family "
                           f"{ifn!r} names no bias_cell")
        nets = self.fam_nets(cell, ports, bench)
        # per-family vector period (slow reduced-swing settling), else the deck's
        T = max(float((f.get("period_ns") or {}).get(self.cn, self.period * 1e9))
                for f in (fam, ifam)) * 1e-9
        for k, pin in enumerate(lin):
            bits = [v[k] for v in seq]
            if pin in pairs and ifam.get("driver_in"):
                # a differential pair driven through the family's converter + buffer from one
                # CMOS source
                net = _n(cell, pin) + "_cmos"
                self.body.append(self.pwl(net, bits, 0, T))
                nets[pin], nets[pairs[pin]] = _n(cell, pin), _n(cell, pairs[pin])
                self.add_driver(ifn, net, nets[pin], nets[pairs[pin]], _n(cell, f"d_{pin}"), bench)
            elif pin in pairs and ifam.get("driver_gate"):
                # a differential pair driven by one same-family gate, itself driven from two
                # complementary CMOS sources (the gate's inversion, from its Verilog model, undone)
                inv = self.driver_gate_inverts(ifn, workdir)
                src = (_n(cell, pin) + "_cmos", _n(cell, pairs[pin]) + "_cmos")
                self.body.append(self.pwl(src[0], bits, inv, T))
                self.body.append(self.pwl(src[1], bits, 1 - inv, T))
                nets[pin], nets[pairs[pin]] = _n(cell, pin), _n(cell, pairs[pin])
                self.add_driver_gate(ifn, src, (nets[pin], nets[pairs[pin]]), _n(cell, f"d_{pin}"), bench)
            else:
                # single-ended input, or a rail-to-rail pair (CVSL): straight from PWL sources
                for p, inv in ((pin, 0), (pairs.get(pin), 1)):
                    if p is None:
                        continue
                    net = _n(cell, p)
                    self.body.append(self.pwl(net, bits, inv, T))
                    nets[p] = net
        outs = ugsim.verilog_ports(cell)[1]
        comps = set(pairs.values())
        for o in outs:
            nets[o] = _n(cell, o)
        for o in outs:
            if fam.get("differential"):
                if o not in comps:
                    self.add_load(cd["family"], nets[o], nets[o],
                                  comp=nets.get(pairs.get(o)), bench=bench)
            else:
                self.add_load(cd["family"], nets[o], nets[o])
        self.body.append(ugsim.instance(_n(cell, "dut"), cell, ports, nets))
        samples = []
        for j in range(len(seq)):
            t = (j + 1) * T - SAMPLE_BEFORE
            row = {}
            for o in lout:
                names = []
                for p in (o, pairs.get(o)):
                    if p is None:
                        continue
                    m = f"m_{_n(cell, p)}_{j}"
                    self.meas.append(f"meas tran {m} find v({nets[p]}) at={t:.6g}")
                    names.append(m)
                row[o] = names
            samples.append(row)
        self.tstop = max(self.tstop, len(seq) * T)
        self.plan[cell] = dict(kind="logic", seq=seq, inputs=lin, outputs=lout, expect=expect,
                               samples=samples, fam=fam, pairs=pairs, period=T)

    # -- bias mirror: DC test in a loaded gate
    def add_bias(self, cell, cd, workdir):
        fam = self.desc["family"][cd["family"]]
        if fam.get("bias_cell") != cell:
            raise SimError(f"{ugsim.DESC_FILE}: {cell}: kind 'bias' but family {cd['family']!r} "
                           f"has bias_cell {fam.get('bias_cell')!r}")
        gate = fam["load_cell"]
        devs = tail_and_sources(Path(self.netlists.get(gate, ugsim.ext_path(gate))), gate)
        names = []
        for a in (0, 1):
            tag = _n(cell, f"v{a}")
            bench = self.add_bias_source(cd["family"], tag)
            self.body.append(f"V{tag}_a {tag}_a 0 dc {a * self.vdd:g}")
            self.add_driver(cd["family"], f"{tag}_a", f"{tag}_i", f"{tag}_in", tag, bench)
            ports = self.include(gate)
            nets = self.fam_nets(gate, ports, bench)
            nets.update({"A": f"{tag}_i", "A_N": f"{tag}_in", "X": f"{tag}_x", "X_N": f"{tag}_xn"})
            iname = f"{tag}_g"
            self.body.append(ugsim.instance(iname, gate, ports, nets))
            self.add_load(cd["family"], f"{tag}_x", f"{tag}_x", comp=f"{tag}_xn", bench=bench)
            m = {}
            for key, expr in (("vbn", f"v({bench['VBN']})"), ("vbp", f"v({bench['VBP']})"),
                              ("x", f"v({tag}_x)"), ("xn", f"v({tag}_xn)")):
                m[key] = f"b_{tag}_{key}"
                self.op.append(f"let {m[key]} = {expr}\nprint {m[key]}")
            i1 = " + ".join(f"@m.x{iname}.{d}.msky130_fd_pr__nfet_01v8[id]".lower() for d in devs["tail"])
            m["i1"] = f"b_{tag}_i1"
            self.op.append(f"let {m['i1']} = {i1}\nprint {m['i1']}")
            for side in ("X", "X_N"):
                i2 = " + ".join(f"abs(@m.x{iname}.{d}.msky130_fd_pr__pfet_01v8[id])".lower()
                                for d in devs[side])
                m[f"i2_{side}"] = f"b_{tag}_i2{side}".lower()
                self.op.append(f"let {m[f'i2_{side}']} = {i2}\nprint {m[f'i2_{side}']}")
            names.append((a, m))
        self.plan[cell] = dict(kind="bias", names=names, cd=cd, fam=fam)

    # -- reference generator (DSLL VREF): DC test
    def add_vref_cell(self, cell, cd, workdir):
        """The extracted reference cell fed by VBP of one extracted bias cell (Iref into VBN),
        beside its hand-written schematic on the same VBP; the extracted VREF drives the clamps
        of one extracted load gate of the family per input value (A = 0, 1; DC inputs)."""
        fam = self.desc["family"][cd["family"]]
        vpin = fam.get("vref_pin")
        if not vpin:
            raise SimError(f"{ugsim.DESC_FILE}: {cell}: kind 'vref' but family {cd['family']!r} has no vref_pin")
        tag = _n(cell, "dc")
        bench = self.add_bias_source(cd["family"], tag)
        if "VBP" not in bench:
            raise SimError(f"{ugsim.DESC_FILE}: {cell}: kind 'vref' needs a bias_cell with VBP")
        names = {}
        self.include_schematic(cell, workdir)
        for t, sub in (("ext", cell), ("sch", f"{cell}__sch")):
            ports = self.include(cell) if t == "ext" else \
                ugsim.subckt_ports(Path(workdir).resolve() / f"{sub}.spice", sub)
            nets = {k: n for k, n in rails(cell, ports).items() if k in ports}
            nets.update({"VBP": bench["VBP"], vpin: f"{tag}_{t}_vref"})
            self.body.append(ugsim.instance(f"{tag}_{t}", sub, ports, nets))
            names[t] = f"r_{tag}_{t}"
            self.op.append(f"let {names[t]} = v({tag}_{t}_vref)\nprint {names[t]}")
        gate = fam["load_cell"]
        gports = self.include(gate)
        gd = {"pairs": {fam["load_pin"]: fam["load_pin_n"], "X": "X_N"}}
        expect = [o["X"] for o in ugsim.icarus_outputs(gate, gd, [(0,), (1,)], Path(workdir) / "icarus")]
        for a in (0, 1):
            g = f"{tag}_g{a}"
            nets = rails(gate, gports)
            nets.update({vpin: f"{tag}_ext_vref", fam["load_pin"]: f"{g}_a", fam["load_pin_n"]: f"{g}_an",
                         "X": f"{g}_x", "X_N": f"{g}_xn"})
            self.body.append(f"V{g}_a {g}_a 0 dc {a * self.vdd:g}")
            self.body.append(f"V{g}_an {g}_an 0 dc {(1 - a) * self.vdd:g}")
            self.body.append(ugsim.instance(g, gate, gports, nets))
            for k in ("x", "xn"):
                names[f"{a}_{k}"] = f"r_{g}_{k}"
                self.op.append(f"let r_{g}_{k} = v({g}_{k})\nprint r_{g}_{k}")
        self.plan[cell] = dict(kind="vref", names=names, cd=cd, fam=fam, gate=gate, expect=expect)

    # -- tie
    def add_tie(self, cell, cd, workdir):
        ports = self.include(cell)
        _, outs = ugsim.verilog_ports(cell)
        if len(outs) != 1:
            raise SimError(f"{ugsim.verilog_path(cell)}: a tie cell needs exactly one output")
        o = outs[0]
        expect = ugsim.icarus_outputs(cell, cd, [()], Path(workdir) / "icarus")[0][o]
        if expect is None:
            raise SimError(f"{ugsim.verilog_path(cell)}: tie output {o} is not a constant 0/1")
        names = []
        for tag in ("gate", "dc"):
            nets = rails(cell, ports)
            nets[o] = _n(cell, f"{o}_{tag}")
            self.body.append(ugsim.instance(_n(cell, f"dut_{tag}"), cell, ports, nets))
            if tag == "gate":
                self.add_load(cd["family"], nets[o], nets[o])
            else:
                i = cd["dc_load_ua"] * 1e-6
                # a DC load that pulls the tie towards the opposite rail
                self.body.append(f"I{nets[o]} {nets[o]} 0 dc {i:g}" if expect else
                                 f"I{nets[o]} vdd {nets[o]} dc {i:g}")
            m = f"t_{nets[o]}"
            self.op.append(f"let {m} = v({nets[o]})\nprint {m}")
            names.append((tag, m))
        self.plan[cell] = dict(kind="tie", out=o, expect=expect, names=names,
                               fam=self.desc["family"][cd["family"]], dc_ua=cd["dc_load_ua"])

    # -- decap / fill / tap: own supply, leakage at op; decap: C at AC
    def add_passive(self, cell, cd, workdir):
        kind = cd["kind"]
        variants = [("ext", cell)]
        if kind == "decap":
            self.include_schematic(cell, workdir)
            self.include_wiring(cell, workdir)
            variants += [("sch", f"{cell}__sch"), ("wire", f"{cell}__wire")]
        names = {}
        for tag, sub in variants:
            if tag == "ext":
                ports = self.include(cell)
            else:
                ports = ugsim.subckt_ports(Path(workdir) / f"{sub}.spice", sub)
            pwr = _n(cell, f"pwr_{tag}")
            nets = {p: n for p, n in rails(cell, ports, pwr).items() if p in ports}
            self.body.append(ugsim.instance(_n(cell, f"dut_{tag}"), sub, ports, nets))
            ac = " ac 1" if kind == "decap" else ""
            self.body.append(f"V{pwr} {pwr} 0 dc {self.vdd}{ac}")
            m = f"l_{pwr}"
            self.op.append(f"let {m} = -i(V{pwr})\nprint {m}")
            names[f"leak_{tag}"] = m
            if kind == "decap":
                c = f"c_{pwr}"
                self.ac.append(f"let {c} = abs(imag(i(V{pwr})))/(2*3.141592653589793*{AC_F:g})\nprint {c}")
                names[f"cap_{tag}"] = c
        self.plan[cell] = dict(kind=kind, names=names, ports=self.ports[cell], cd=cd)

    def text(self, workdir):
        tpl = string.Template((Path(__file__).parent / "electrical.sp.in").read_text())
        ac_block = ""
        if self.ac:
            ac_block = f"save all\nac lin 1 {AC_F:g} {AC_F:g}\n" + "\n".join(self.ac)
        tstop = self.tstop or 1e-9
        return tpl.substitute(corner=self.cn, vdd=self.vdd, temp=self.corner["temp"],
                              model_lib=ugsim.model_lib(self.corner["model"]), model=self.corner["model"],
                              includes="\n".join(self.includes), body="\n".join(self.body),
                              op_lets="\n".join(self.op), tstep="10p", tstop=f"{tstop:.6g}",
                              tmax=f"{TMAX:g}", tran_save=self.save_line(),
                              tran_meas="\n".join(self.meas), ac_block=ac_block)

    def save_line(self):
        """Keep only the nodes that the measurements read (memory and time of a long deck)."""
        nets = sorted({m for x in self.meas for m in re.findall(r"v\((\w+)\)", x)})
        return "save " + " ".join(f"v({n})" for n in nets) if nets else ""


def tail_and_sources(netlist, cell):
    """Device names (lower case) in an extracted FSCL gate: the tail fingers (NMOS gated by VBN)
    and, per output, the PMOS sources (gated by VBP) whose drain or source is that output."""
    out = {"tail": [], "X": [], "X_N": []}
    base = lambda n: n.split(".")[0]
    for line in ugsim.subckt_body(netlist, cell):
        w = line.split()
        if len(w) < 6 or w[0][0] not in "Xx":
            continue
        d, g, s_, model = base(w[1]), base(w[2]), base(w[3]), w[5]
        if model == "sky130_fd_pr__nfet_01v8" and g == "VBN":
            out["tail"].append(w[0].lower())
        elif model == "sky130_fd_pr__pfet_01v8" and g == "VBP":
            for side in ("X", "X_N"):
                if side in (d, s_):
                    out[side].append(w[0].lower())
    if not all(out.values()):
        raise SimError(f"{netlist}: cannot find the tail (NMOS on VBN) and both PMOS sources (on VBP) "
                       f"of {cell}: {out}")
    return out


def build_deck(desc, corner, cells, netlists, workdir):
    d = Deck(desc, corner, netlists)
    for cell in cells:
        cd = ugsim.cell_desc(desc, cell)
        {"logic": d.add_logic, "tie": d.add_tie, "bias": d.add_bias,
         "vref": d.add_vref_cell}.get(cd["kind"], d.add_passive)(cell, cd, workdir)
    return d


def stated_swing(fam, vdd):
    """The stated swing in V: stated_swing_frac x (the tech/sizing.toml value named by
    stated_swing_of, e.g. design.swing_target, or VDD when none is named)."""
    if "high_min_v" in fam:     # rail thresholds stated in V (DSLL): lowest 1 minus highest 0
        return fam["high_min_v"] - fam["low_max_v"]
    ref = float(ugsim.sizing_value(fam["stated_swing_of"])) if fam.get("stated_swing_of") else vdd
    return fam["stated_swing_frac"] * ref


def level(v, vdd, fam):
    if v >= fam["vhigh_frac"] * vdd:
        return 1
    if v <= fam["vlow_frac"] * vdd:
        return 0
    return None


def check(deck, vals, where):
    """Per cell: dict(vectors, mismatches, min_swing_mv, stated_swing_mv, failures[], measured{})."""
    vdd, res = deck.vdd, {}
    for cell, p in deck.plan.items():
        r = dict(vectors=0, mismatches=0, min_swing_mv="", stated_swing_mv="", failures=[], measured={})
        if p["kind"] == "logic":
            fam = p["fam"]
            hi, lo, pair_levels = [], [], {}
            for j, (vec, row, exp) in enumerate(zip(p["seq"], p["samples"], p["expect"])):
                r["vectors"] += 1
                bad = []
                levels, raw = {}, {}

                def rails_txt(outs, raw=raw):
                    return ", ".join(f"{o}/{p['pairs'][o]} {raw[o][0]:.3f}/{raw[o][1]:.3f} V" for o in outs)
                for o, names in row.items():
                    got = ugsim.need(vals, names, where)
                    vs = [got[n] for n in names]
                    v = vs[0] - vs[1] if len(vs) == 2 else vs[0]
                    levels[o] = v
                    raw[o] = vs
                    if len(vs) == 2:
                        pair_levels.setdefault(o, []).append((vs[0], vs[1]))
                    if len(vs) == 2:
                        lv = 1 if v > 0 else 0
                        (hi if lv else lo).append(abs(v))
                        if "high_min_v" in fam:
                            # each rail of the pair at a valid level of the family (DSLL)
                            up, dn = (vs[0], vs[1]) if lv else (vs[1], vs[0])
                            if up < fam["high_min_v"] or dn > fam["low_max_v"]:
                                lv = None
                    else:
                        lv = level(v, vdd, fam)
                        (hi if exp[o] == 1 else lo).append(v)
                    if lv != exp[o]:
                        bad.append(o)
                if bad:
                    r["mismatches"] += 1
                    vtxt = " ".join(f"{i}={b}" for i, b in zip(p["inputs"], vec))
                    r["failures"].append(
                        f"{cell} corner {deck.cn}: vector {vtxt}: " + ", ".join(
                            f"{o}={levels[o]:.3f} V (Verilog {p['expect'][j][o]})" for o in bad)
                        + (f"; pair levels {rails_txt(bad)}; logic value = sign of the pair's "
                           f"difference, high >= {fam['high_min_v']:g} V, low <= {fam['low_max_v']:g} V"
                           if "high_min_v" in fam else
                           "; logic value = sign of the pair's difference" if fam.get("differential")
                           else f"; thresholds {fam['vlow_frac'] * vdd:.3f}/{fam['vhigh_frac'] * vdd:.3f} V"))
            if fam.get("differential"):
                swing = min(hi + lo) if hi + lo else 0.0
            else:
                swing = (min(hi) if hi else vdd) - (max(lo) if lo else 0.0)
            stated = stated_swing(fam, vdd)
            r["min_swing_mv"] = round(swing * 1000, 1)
            r["stated_swing_mv"] = round(stated * 1000, 1)
            if fam.get("differential"):
                allv = [x for lv in pair_levels.values() for pr in lv for x in pr]
                r["measured"] = {"V_max": max(allv) if allv else None, "V_min": min(allv) if allv else None}
            else:
                r["measured"] = {"VOH_min": min(hi) if hi else None, "VOL_max": max(lo) if lo else None}
            if swing < stated and r["mismatches"] == 0:
                r["mismatches"] = 1
                worst = "" if fam.get("differential") else \
                    f" (lowest 1 {min(hi) if hi else vdd:.3f} V, highest 0 {max(lo) if lo else 0.0:.3f} V)"
                for j, row in enumerate(p["samples"]):
                    got = {o: [vals.get(n.lower()) for n in names] for o, names in row.items()}
                    for o, vs in got.items():
                        d = vs[0] - vs[1] if len(vs) == 2 else None
                        if d is not None and abs(d) == swing:
                            vtxt = " ".join(f"{i}={b}" for i, b in zip(p["inputs"], p["seq"][j]))
                            worst = (f" at vector {vtxt}: {o}={vs[0]:.3f} V, "
                                     f"{p['pairs'][o]}={vs[1]:.3f} V")
                r["failures"].append(f"{cell} corner {deck.cn}: swing {swing * 1000:.0f} mV below "
                                     f"the stated {stated * 1000:.0f} mV{worst}")
        elif p["kind"] == "bias":
            cd, fam = p["cd"], p["fam"]
            iref = float(ugsim.sizing_value(fam["iref"])) * 1e-6
            stated = stated_swing(fam, vdd)
            sw_all = []
            for a, m in p["names"]:
                g = ugsim.need(vals, list(m.values()), where)
                v = {k: g[n] for k, n in m.items()}
                i1, i2x, i2n = v["i1"], v["i2_X"], v["i2_X_N"]
                al = (i2x / i1, i2n / i1) if i1 > 0 else (0.0, 0.0)
                amean = sum(al) / 2
                sw = abs(v["x"] - v["xn"])
                sw_all.append(sw)
                vsg = vdd - v["vbp"]
                r["measured"].update({f"A{a}_VBN": v["vbn"], f"A{a}_VBP": v["vbp"],
                                      f"A{a}_I1_uA": i1 * 1e6, f"A{a}_alpha": amean})
                checks = [
                    (cd["alpha_min"] <= amean <= cd["alpha_max"],
                     f"mean alpha {amean:.3f} (X side {al[0]:.3f}, X_N side {al[1]:.3f}; I1 "
                     f"{i1 * 1e6:.2f} uA, I2 {i2x * 1e6:.2f}/{i2n * 1e6:.2f} uA) outside "
                     f"{cd['alpha_min']:g}..{cd['alpha_max']:g}"),
                    (cd["i1_frac_min"] * iref <= i1 <= cd["i1_frac_max"] * iref,
                     f"I1 {i1 * 1e6:.2f} uA outside {cd['i1_frac_min']:g}..{cd['i1_frac_max']:g} x Iref "
                     f"{iref * 1e6:g} uA"),
                    (cd["vbn_min"] <= v["vbn"] <= cd["vbn_max"],
                     f"VBN {v['vbn']:.3f} V outside {cd['vbn_min']:g}..{cd['vbn_max']:g} V"),
                    (cd["vsg_p_min"] <= vsg <= cd["vsg_p_max"],
                     f"VDD - VBP {vsg:.3f} V (VBP {v['vbp']:.3f} V) outside "
                     f"{cd['vsg_p_min']:g}..{cd['vsg_p_max']:g} V"),
                    (sw >= stated and (v["x"] > v["xn"]) == bool(a),
                     f"loaded buffer X={v['x']:.3f} V X_N={v['xn']:.3f} V: swing {sw * 1000:.0f} mV "
                     f"(stated {stated * 1000:.0f} mV), sign expected {'+' if a else '-'}"),
                ]
                for ok, msg in checks:
                    r["vectors"] += 1
                    if not ok:
                        r["mismatches"] += 1
                        r["failures"].append(f"{cell} corner {deck.cn}: vector A={a} (loaded fscl_buf_1): {msg}")
            r["min_swing_mv"] = round(min(sw_all) * 1000, 1)
            r["stated_swing_mv"] = round(stated * 1000, 1)
        elif p["kind"] == "vref":
            cd, fam, n = p["cd"], p["fam"], p["names"]
            g = ugsim.need(vals, list(n.values()), where)
            ve, vs = g[n["ext"]], g[n["sch"]]
            r["measured"].update(VREF=ve, VREF_sch=vs)
            checks = [
                (cd["vref_min_v"] <= ve <= cd["vref_max_v"],
                 f"VREF {ve:.3f} V outside {cd['vref_min_v']:g}..{cd['vref_max_v']:g} V"),
                (abs(ve - vs) * 1000 <= cd["max_dev_mv"],
                 f"VREF {ve:.3f} V (extracted) vs {vs:.3f} V (schematic): "
                 f"{abs(ve - vs) * 1000:.1f} mV > {cd['max_dev_mv']:g} mV")]
            sw = []
            for a, exp in zip((0, 1), p["expect"]):
                x, xn = g[n[f"{a}_x"]], g[n[f"{a}_xn"]]
                hi, lo = (x, xn) if exp else (xn, x)
                sw.append(hi - lo)
                r["measured"].update({f"A{a}_X": x, f"A{a}_X_N": xn})
                checks.append((hi >= fam["high_min_v"] and lo <= fam["low_max_v"],
                               f"vector A={a} (extracted {p['gate']} on this VREF): X={x:.3f} V, "
                               f"X_N={xn:.3f} V; expected X {'>' if exp else '<'} X_N, high rail >= "
                               f"{fam['high_min_v']:g} V, low rail <= {fam['low_max_v']:g} V"))
            for ok, msg in checks:
                r["vectors"] += 1
                if not ok:
                    r["mismatches"] += 1
                    r["failures"].append(f"{cell} corner {deck.cn}: {msg}")
            r["measured"]["min_swing_mV"] = min(sw) * 1000    # swing columns: logic / bias only
        elif p["kind"] == "tie":
            fam = p["fam"]
            for tag, m in p["names"]:
                v = ugsim.need(vals, [m], where)[m]
                r["vectors"] += 1
                r["measured"][f"{p['out']}_{tag}"] = v
                if level(v, vdd, fam) != p["expect"]:
                    r["mismatches"] += 1
                    load = "one cmos_inv_1 input" if tag == "gate" else f"{p['dc_ua']:g} uA DC"
                    r["failures"].append(
                        f"{cell} corner {deck.cn}: {p['out']}={v:.3f} V with {load}, Verilog {p['expect']}; "
                        f"thresholds {fam['vlow_frac'] * vdd:.3f}/{fam['vhigh_frac'] * vdd:.3f} V")
        else:
            cd, n = p["cd"], p["names"]
            got = ugsim.need(vals, list(n.values()), where)
            leak = got[n["leak_ext"]]
            r["measured"]["leak_nA"] = leak * 1e9
            r["vectors"] += 1
            if abs(leak) * 1e9 > cd["max_leak_na"]:
                r["mismatches"] += 1
                r["failures"].append(f"{cell} corner {deck.cn}: DC current VPWR->VGND {leak * 1e9:.4g} nA "
                                     f"> {cd['max_leak_na']:g} nA")
            r["vectors"] += 1
            if not ("VPWR" in p["ports"] and "VGND" in p["ports"]):
                r["mismatches"] += 1
                r["failures"].append(f"{cell} corner {deck.cn}: VPWR and VGND are not two separate nets "
                                     f"in the extracted netlist (ports {p['ports']})")
            if p["kind"] == "decap":
                c, cw, cs = got[n["cap_ext"]], got[n["cap_wire"]], got[n["cap_sch"]]
                r["measured"].update(cap_fF=c * 1e15, cap_devices_fF=(c - cw) * 1e15,
                                     cap_sch_fF=cs * 1e15)
                r["vectors"] += 1
                if c - cw < cd["min_cap_frac"] * cs:
                    r["mismatches"] += 1
                    r["failures"].append(
                        f"{cell} corner {deck.cn}: device C(VPWR-VGND) {(c - cw) * 1e15:.3f} fF "
                        f"(extracted {c * 1e15:.3f} fF minus wiring {cw * 1e15:.3f} fF) < "
                        f"{cd['min_cap_frac']:g} x schematic {cs * 1e15:.3f} fF")
        res[cell] = r
    return res


def sim_jobs():
    """ngspice processes at once: $SIM_JOBS, else one per CPU this process may run on (its
    affinity: 2 under `taskset -c 0,1`, not the host's count).  SimError on a bad $SIM_JOBS."""
    try:
        return tools.jobs("SIM_JOBS")
    except ToolError as e:
        raise SimError(str(e))


def simulate(cells, corners, netlists=None, workdir=None, desc=None, jobs=None):
    """Run the listed cells at the listed corners: one ngspice deck per cell and corner in
    <workdir>/<corner>/<cell>/, at most `jobs` at once. Each deck runs only as long as its own
    cell's vectors (one deck for the whole library ran 8.5 min per corner on one core, and longer
    than its 900 s limit on a busy 2-core CI host). Returns {(cell, corner): result}."""
    desc = desc or ugsim.load_desc()
    netlists = netlists or {}
    workdir = Path(workdir or ugsim.BUILD / "sim" / "electrical")
    work = []
    for cn in corners:
        if cn not in desc.get("corner", {}):
            raise SimError(f"{ugsim.DESC_FILE}: no corner {cn}")
        for cell in cells:
            wd = workdir / cn / cell
            wd.mkdir(parents=True, exist_ok=True)
            work.append((cn, cell, build_deck(desc, cn, [cell], netlists, wd), wd))

    def run(item):
        cn, cell, deck, wd = item
        name = f"electrical_{cn}"
        vals = ugsim.run_ngspice(deck.text(wd), wd, name)
        return cn, check(deck, vals, wd / f"{name}.log")

    out = {}
    with ThreadPoolExecutor(min(jobs or sim_jobs(), len(work)) or 1) as ex:
        for cn, res in ex.map(run, work):
            for cell, r in res.items():
                out[(cell, cn)] = r
    return out


COLUMNS = ["cell", "corner", "vectors", "mismatches", "min_swing_mv", "stated_swing_mv"]


def write_reports(results, desc, csv_path, md_path):
    rows = sorted(results.items(), key=lambda kv: (kv[0][0], kv[0][1] != "tt", kv[0][1]))
    with open(csv_path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        for (cell, cn), r in rows:
            w.writerow([cell, cn, r["vectors"], r["mismatches"], r["min_swing_mv"], r["stated_swing_mv"]])
    corners = desc["corner"]
    L = ["# Extracted-netlist electrical test", "",
         "Regenerated by `make sim` (sim/extract/electrical.py). Every cell is Magic R+C extracted from",
         "build/gds (`extresist`, cthresh 0, rthresh 0) and simulated in ngspice with the kit's models,",
         "one ngspice deck per cell and corner.", "",
         "Corners: " + "; ".join(f"**{k}** = `{c['model']}` models, {c['vdd']} V, {c['temp']} C"
                                 for k, c in corners.items()) + ".", "",
         "The library is specified at VDD = 1.8 V: the slow corner is the `ss` models at tt's 1.8 V and",
         "25 C (issue 5 allows 1.6 or 1.8 V if stated). At ss 1.6 V / 100 C the FSCL bias mirror's alpha",
         "was measured at 0.98 (I2 13.15 / 11.95 uA vs I1 12.77 uA, VBP 0.273 V: the PMOS current",
         "sources out of saturation; the FSCL family was sized for VDD = 1.8 V, issue 3) -- the",
         "reduced-swing families are not specified below 1.8 V.", "",
         "- Logic cells: every input combination, up then back down (so each input sees both edges),",
         f"  100 ps linear edges, {PERIOD['tt'] * 1e9:g} ns per vector at tt and {PERIOD['ss'] * 1e9:g} ns at ss, one extracted",
         "  `cmos_inv_1` on every output. The output 50 ps before the next vector must be >= 0.9 VDD for",
         "  a 1 and <= 0.1 VDD for a 0, equal to the Verilog model simulated by Icarus on the same",
         "  sequence. `min_swing_mv` = lowest 1 minus highest 0; `stated_swing_mv` = 0.8 VDD.",
         "- Differential cells (fscl, cvsl; sim/extract/cells.toml `pairs`): logic value = sign(X - X_N),",
         "  compared with the Verilog model (Icarus). FSCL: each input pair driven by extracted",
         "  `fscl_in_1` -> `fscl_buf_1` from a CMOS PWL source (100 ps edges); one extracted `fscl_buf_1`",
         "  on every output pair; VBN/VBP of every gate of the bench (drivers, cell, load) from ONE",
         "  extracted `fscl_bias_1` fed by Iref = tech/sizing.toml bias.iref_ua (15.5 uA) into VBN, no ideal",
         "  bias source; 4 ns per vector at tt, 6 ns at ss; stated swing |X - X_N| >= 0.8 x",
         "  design.swing_target = 280 mV at every sample (`min_swing_mv` = the smallest |X - X_N|).",
         "  `fscl_in_1`: CMOS A straight from the PWL source. CVSL: pairs from two complementary PWL",
         "  sources, one `cvsl_inv_1` load, stated |X - X_N| >= 0.8 VDD. `fscl_out_1` (restorer): FSCL",
         "  input as above, CMOS output Y with the 0.9/0.1 VDD thresholds and one `cmos_inv_1` load.",
         "- `fscl_latch_1` (sequential, transparent while CLK = 1): its own 15-vector sequence over",
         "  [D, CLK] (sim/extract/cells.toml `sequence`, one input changing per vector): transparent with D",
         "  toggling, hold at Q = 1 and at Q = 0 with D toggling under each, compared vector by vector with",
         "  the Verilog model simulated by Icarus on the same sequence; driven, loaded and biased as FSCL.",
         "- `dsll_inv_1` (DSLL): each input pair driven by one extracted `dsll_inv_1` (itself driven from",
         "  two complementary CMOS PWL sources, 100 ps edges), one extracted `dsll_inv_1` on the output",
         "  pair; VREF on its met2 pin from ONE extracted `dsll_vref_1` (the library's reference cell)",
         "  fed by VBP of one extracted `fscl_bias_1` (Iref into VBN); no ideal source on VREF. Logic",
         "  value = sign(X - X_N) and each rail at a DSLL level (reports/cells_dc_mixed.md): high >= 0.9 V,",
         "  low <= 0.18 V; stated swing 0.9 - 0.18 = 720 mV; 8 ns per vector at tt, 12 ns at ss.",
         "- `fscl_bias_1` (DC test, 5 checks per vector A = 0, 1): in a loaded extracted `fscl_buf_1`",
         "  (converter -> buffer -> measured buffer -> load buffer) mean alpha = I2/I1 (device currents",
         "  of the tail and the two PMOS sources) within 1.15..1.25, I1 within 0.7..1.05 x Iref, VBN",
         "  within 0.55..0.95 V, VDD - VBP within 0.8..1.5 V, and the buffer's sign and |X - X_N| >= 280 mV.",
         "- `dsll_vref_1` (DSLL reference, DC test, 4 checks): the extracted cell and its hand-written",
         "  schematic, both on VBP of one extracted `fscl_bias_1` (Iref into VBN); the extracted VREF within",
         "  cells.toml's window and within `max_dev_mv` of the schematic's; on that VREF one extracted",
         "  `dsll_inv_1` per input value (A = 0, 1, DC) with the sign of the Verilog model and the DSLL levels",
         "  above (`min_swing_mV` under measured = the smaller high-rail minus low-rail).",
         "- Tie cells (no logic, DC test; `vectors` counts checks): the output level at DC with one",
         "  extracted `cmos_inv_1` as load and with a 10 uA DC load towards the opposite rail; each must",
         "  be on the side of the 0.9/0.1 VDD thresholds given by the Verilog constant.",
         "- Decap: C(VPWR-VGND) = |Im I(VPWR)| / (2 pi f) with 1 V AC at 1 MHz on VPWR (VPB tied to",
         "  VPWR, VGND and VNB to ground, DC bias VDD). The devices' share (extracted netlist minus",
         "  the same netlist with its transistors removed, i.e. minus the rail wiring) must be >= 0.9 x",
         "  the same measure on the hand-written schematic; DC current VPWR->VGND <= 100 nA (extracted);",
         "  VPWR and VGND separate nets.",
         "- Fill and tap: DC current VPWR->VGND <= 1 pA (no device: any DC path is a fault) and",
         "  VPWR and VGND separate nets in the extracted netlist.", "",
         "| cell | corner | vectors | mismatches | min swing (mV) | stated swing (mV) | measured |",
         "|---|---|---|---|---|---|---|"]
    for (cell, cn), r in rows:
        meas = ", ".join(f"{k} {v:.4g}" for k, v in r["measured"].items() if v is not None)
        L.append(f"| {cell} | {cn} | {r['vectors']} | {r['mismatches']} | {r['min_swing_mv']} | "
                 f"{r['stated_swing_mv']} | {meas} |")
    fails = [f for _, r in rows for f in r["failures"]]
    L += ["", "## Failures", ""] + ([f"- {f}" for f in fails] or ["None."])
    Path(md_path).write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="electrical.py")
    sub = ap.add_subparsers(dest="cmd", required=True)
    e = sub.add_parser("extract")
    e.add_argument("cell")
    r = sub.add_parser("run")
    r.add_argument("--corner", action="append")
    r.add_argument("--cell", action="append")
    r.add_argument("--csv", default=str(ugsim.ROOT / "reports" / "electrical.csv"))
    r.add_argument("--md", default=str(ugsim.ROOT / "reports" / "electrical.md"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "extract":
            ugsim.need_tools(ngspice=False, icarus=False, magic=True)
            out = ugsim.extract(a.cell)
            dst = ugsim.ext_path(a.cell)
            if Path(out) != dst:
                Path(out).replace(dst)
            return 0
        ugsim.need_tools(ngspice=True, icarus=True)     # before any deck is built
        n_jobs = sim_jobs()
        desc = ugsim.load_desc()
        cells = a.cell or ugsim.library_cells()
        for c in cells:
            ugsim.cell_desc(desc, c)
        res = simulate(cells, a.corner or list(desc["corner"]), desc=desc, jobs=n_jobs)
        write_reports(res, desc, a.csv, a.md)
    except (SimError, ToolError, OSError) as ex:     # ToolError: tool failures from ug130.tools
        print(f"error: {ex}", file=sys.stderr)
        return 2
    fails = [f for r in res.values() for f in r["failures"]]
    for f in fails:
        print(f"FAIL {f}", file=sys.stderr)
    n = sum(r["vectors"] for r in res.values())
    print(f"electrical: {len(res)} cell-corners, {n} vectors/checks, {len(fails)} failures; "
          f"wrote {a.csv} and {a.md}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
