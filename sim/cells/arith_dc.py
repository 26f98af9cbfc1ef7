"""DC function check of the FSCL arithmetic cells (xor2, full-adder sum and carry halves) at
schematic level in ngspice, every input combination.

Each vector gets its own copy of the test circuit in one deck:
  hard CMOS levels -> one fscl_buf_1 per input (delivers the real FSCL VOH/VOL pair)
  -> the cell under test (its hand-written schematic, rendered from tech/sizing.toml)
  -> one fscl_buf_1 per output pair (fan-out 1 load).
Bias: the replica bias-mirror circuit of sim/sizing/fscl_tb.sp.in (Iref = bias.iref_ua), one for
the whole deck. A vector passes when sign(X - X_N) matches the Verilog-level function and
|X - X_N| >= 0.8 x design.swing_target.  Also printed: the lowest tail VDS - VDSAT.

    python sim/cells/arith_dc.py [--corners tt,ss] [--report reports/cells_dc_arith.md] [CELL ...]
Exit 1 when any vector fails, 2 on bad input."""
import argparse
import itertools
import re
import string
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from ug130.netlist import render  # noqa: E402
from ug130.tools import model_lib  # noqa: E402
from ug130.tools import ngspice_values  # noqa: E402
from ug130.tools import ToolError, need_ngspice  # noqa: E402

BUILD = ROOT / "build" / "cells_dc_arith"
NF = "sky130_fd_pr__nfet_01v8"
BIAS_ROLES = ("nref", "nmir", "pref", "npr", "psr", "lr", "su")
LIB = "ug130_cml"

# cell suffix -> (inputs in subckt order, outputs, function of the input dict per output)
CELLS = {
    "fscl_xor2_1": (["A", "B"], {"X": lambda v: v["A"] ^ v["B"]}),
    "fscl_fasum_1": (["A", "B", "CI"], {"S": lambda v: v["A"] ^ v["B"] ^ v["CI"]}),
    "fscl_facarry_1": (["A", "B", "CI"],
                       {"CO": lambda v: int(v["A"] + v["B"] + v["CI"] >= 2)}),
}


def die(msg):
    print(f"arith_dc: {msg}", file=sys.stderr)
    sys.exit(2)


def schematic(cell):
    """(netlist text, source path): cells/spice/ when the cell is in the library, else
    sim/cells/pending/ while its layout is not drawn (ug130.netlist.render)."""
    from ug130.netlist import PENDING
    try:
        text = render(cell, pending=True)
    except (FileNotFoundError, KeyError) as e:
        die(str(e))
    src = "sim/cells/pending" if (PENDING / f"{cell}.spice.in").exists() else "cells/spice"
    return text, f"{src}/{cell}.spice.in"


def ports(text, cell):
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        die(f"cells/spice/{cell}.spice.in: no .subckt {cell} line")
    return m.group(1).split()


def bias_subckt(sz):
    tb = (ROOT / "sim" / "sizing" / "fscl_tb.sp.in").read_text()
    m = re.search(r"^\.subckt fscl_bias.*?^\.ends", tb, re.S | re.M)
    if not m:
        die("sim/sizing/fscl_tb.sp.in: no .subckt fscl_bias")
    b = sz["bias"]
    kw = {f"{k}_{r}": b[f"{k}_{r}"] for r in BIAS_ROLES for k in ("w", "l")}
    kw.update({f"m_{r}": b[f"nf_{r}"] for r in BIAS_ROLES})
    return string.Template(m.group(0)).substitute({k: str(v) for k, v in kw.items()})


def deck(cell, corner, sz):
    ins, outs = CELLS[cell]
    full = f"{LIB}__{cell}"
    buf = f"{LIB}__fscl_buf_1"
    dut, _ = schematic(full)
    pl = ports(dut, full)
    vdd = sz["design"]["vdd"]
    lines = [f"* {full} DC vectors, corner {corner}", f'.lib "{model_lib(corner)}" {corner}', ".temp 27",
             ".option gmin=1e-15", render(buf), dut, bias_subckt(sz),
             f"VDD vdd 0 {vdd}", f"IREF vdd vbn {sz['bias']['iref_ua']}u",
             "XBIAS vbn vbp vdd 0 fscl_bias", f"VHI hi 0 {vdd}", "VLO lo 0 0"]
    prints = []
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    for k, vec in enumerate(vecs):
        v = dict(zip(ins, vec))
        conn = {"VBN": "vbn", "VBP": "vbp", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
        for p in ins:               # driver buffer: hard level in, real FSCL pair out
            a, an = ("hi", "lo") if v[p] else ("lo", "hi")
            conn[p], conn[p + "_N"] = f"{p.lower()}{k}", f"{p.lower()}n{k}"
            lines.append(f"XDRV{p}{k} {a} {an} {conn[p]} {conn[p + '_N']} vbn vbp 0 0 vdd vdd {buf}")
        for o in outs:
            conn[o], conn[o + "_N"] = f"{o.lower()}{k}", f"{o.lower()}n{k}"
            lines.append(f"XLD{o}{k} {conn[o]} {conn[o + '_N']} l{o.lower()}{k} l{o.lower()}n{k} "
                         f"vbn vbp 0 0 vdd vdd {buf}")
            prints.append(f"v({conn[o]})")
            prints.append(f"v({conn[o + '_N']})")
        try:
            lines.append(f"XDUT{k} " + " ".join(conn[p] for p in pl) + f" {full}")
        except KeyError as e:
            die(f"cells/spice/{full}.spice.in: port {e} not known to the bench")
        prints.append(f"@m.xdut{k}.xt0.m{NF}[vds]")
        prints.append(f"@m.xdut{k}.xt0.m{NF}[vdsat]")
        for p in ins:
            prints.append(f"v({conn[p]})")
            prints.append(f"v({conn[p + '_N']})")
    lines += [".control", "op"] + [f"print {p}" for p in prints] + [".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def run(cell, corner, sz):
    text, vecs = deck(cell, corner, sz)
    BUILD.mkdir(parents=True, exist_ok=True)
    name = f"{cell}_{corner}"
    rc, vals = ngspice_values(text, BUILD, name)
    if rc != 0:
        die(f"ngspice failed on {BUILD / name}.sp (see {name}.log)")
    return vecs, vals


def main(argv=None):
    try:
        return _main(argv)
    except (ToolError, OSError) as e:
        die(str(e))


def _main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--report")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or list(CELLS)
    for c in cells:
        if c.startswith(LIB + "__"):
            c = c[len(LIB) + 2:]
        if c not in CELLS:
            die(f"{c}: not an arithmetic cell of this bench ({', '.join(CELLS)})")
    need_ngspice()              # before any deck: one line naming what is missing
    sz = tomllib.load(open(ROOT / "tech" / "sizing.toml", "rb"))
    need = 0.8 * sz["design"]["swing_target"]
    rows, bad = [], 0
    for cell in [c.removeprefix(LIB + "__") for c in cells]:
        ins, outs = CELLS[cell]
        for corner in a.corners.split(","):
            vecs, vals = run(cell, corner, sz)
            for k, vec in enumerate(vecs):
                v = dict(zip(ins, vec))
                tail = vals.get(f"@m.xdut{k}.xt0.m{NF}[vds]".lower(), float("nan")) - \
                    vals.get(f"@m.xdut{k}.xt0.m{NF}[vdsat]".lower(), float("nan"))
                vin = [vals.get(f"v({p.lower()}{k})", float("nan")) - vals.get(f"v({p.lower()}n{k})", float("nan"))
                       for p in ins]
                for o, f in outs.items():
                    try:
                        hi = vals[f"v({o.lower()}{k})"]
                        lo = vals[f"v({o.lower()}n{k})"]
                    except KeyError:
                        die(f"{BUILD / cell}_{corner}.log: ngspice printed no v({o.lower()}{k})")
                    d = hi - lo
                    want = f(v)
                    ok = (d > 0) == bool(want) and abs(d) >= need
                    bad += not ok
                    rows.append((f"{LIB}__{cell}", corner, "".join(map(str, vec)), o, want, hi, lo, d,
                                 min(abs(x) for x in vin), tail, ok))
    hdr = ("| cell | corner | " + "inputs | out | expect | V(out) | V(out_N) | out - out_N (V) | "
           "min input diff (V) | tail VDS-VDSAT (mV) | pass |")
    lines = [hdr, "|" + "---|" * 11]
    for r in rows:
        lines.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]} | {r[4]} | {r[5]:.3f} | {r[6]:.3f} | "
                     f"{r[7]:+.3f} | {r[8]:.3f} | {1000 * r[9]:.0f} | {'ok' if r[10] else 'FAIL'} |")
    table = "\n".join(lines)
    print(table)
    if a.report:
        head = (f"# DC function check of the FSCL arithmetic cells (schematic level)\n\n"
                f"Generated by `make cells-dc-arith` (sim/cells/arith_dc.py); decks and logs in "
                f"build/cells_dc_arith/. ngspice, `combined/sky130.lib.spice`, 27 C, VDD = "
                f"{sz['design']['vdd']} V. Each input pair is driven by a real fscl_buf_1 (hard CMOS "
                f"levels in), each output pair loaded by a fscl_buf_1; bias from the replica bias "
                f"circuit of sim/sizing/fscl_tb.sp.in at Iref = {sz['bias']['iref_ua']} uA. Schematics: {{srcs}}. Inputs "
                f"column: the input bits in the order {{order}}. Pass: sign(out - out_N) = expected "
                f"and |out - out_N| >= 0.8 x {sz['design']['swing_target']} V = {need:.2f} V.\n\n")
        srcs = "; ".join(schematic(c)[1] for c in dict.fromkeys(r[0] for r in rows))
        head = head.replace("{srcs}", srcs)
        order = "; ".join(f"{c}: {' '.join(CELLS[c.removeprefix(LIB + '__')][0])}"
                          for c in dict.fromkeys(r[0] for r in rows))
        Path(a.report).write_text(head.replace("{order}", order) + table + "\n\n" +
                                  f"Failing vectors: {bad}.\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
