"""Shared pieces of the extracted-netlist simulation and the Liberty characteriser:
cell descriptions, extraction, Verilog ports and Icarus runs, and a batched ngspice runner.

Every failure on bad input raises SimError with one line naming the file and the problem."""
import itertools
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
sys.path.insert(0, str(ROOT / "src"))
from ug130.tools import ToolError, model_lib, need_magic, need_ngspice, need_tool, ngspice_popen  # noqa: E402
DESC_FILE = HERE / "cells.toml"
RAILS = ("VPWR", "VGND", "VPB", "VNB")


class SimError(RuntimeError):
    pass


def need_tools(ngspice=True, icarus=True, magic=False):
    """What a run needs from the machine, checked before any work: ngspice with the kit's spinit
    and model library, Icarus (iverilog, vvp), Magic with the kit's rc file.  SimError naming
    the first one missing."""
    try:
        if magic:
            need_magic()
        if ngspice:
            need_ngspice()
        if icarus:
            need_tool("iverilog")
            need_tool("vvp")
    except ToolError as e:
        raise SimError(str(e))


# ---------------------------------------------------------------- descriptions
def load_desc(path=DESC_FILE):
    try:
        d = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SimError(f"{path}: cannot read cell descriptions ({e})")
    for name, c in d.get("cell", {}).items():
        if c.get("kind") not in ("logic", "tie", "decap", "fill", "tap", "bias", "vref"):
            raise SimError(f"{path}: cell {name}: unknown kind {c.get('kind')!r}")
        if c["kind"] in ("logic", "tie", "bias") and c.get("family") not in d.get("family", {}):
            raise SimError(f"{path}: cell {name}: family {c.get('family')!r} not described")
        fam = d.get("family", {}).get(c.get("family"), {})
        if fam.get("differential") and c["kind"] == "logic":
            outs = verilog_ports(name)[1] if verilog_path(name).exists() else []
            if not any(o in (c.get("pairs") or {}) for o in outs):
                raise SimError(f"{path}: cell {name}: differential family {c['family']!r} but no "
                               "output pair in `pairs`")
    return d


def sizing():
    """tech/sizing.toml (the one data file of device sizes and the design targets)."""
    p = ROOT / "tech" / "sizing.toml"
    try:
        return tomllib.loads(p.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SimError(f"{p}: cannot read sizing ({e})")


def sizing_value(key):
    """A dotted key of tech/sizing.toml, e.g. 'design.swing_target'."""
    v = sizing()
    for k in key.split("."):
        if not isinstance(v, dict) or k not in v:
            raise SimError(f"{ROOT / 'tech' / 'sizing.toml'}: no value {key}")
        v = v[k]
    return v


def library_cells():
    """Every cell with a hand-written schematic: cells/spice/<cell>.spice or <cell>.spice.in
    (rendered with tech/sizing.toml), as the top Makefile's CELLS."""
    d = ROOT / "cells" / "spice"
    return sorted({p.name.removesuffix(".in").removesuffix(".spice")
                   for p in list(d.glob("*.spice")) + list(d.glob("*.spice.in"))})


def cell_desc(desc, cell):
    c = desc.get("cell", {}).get(cell)
    if c is None:
        raise SimError(f"{DESC_FILE}: no description for cell {cell}")
    return c


# ---------------------------------------------------------------- Verilog and Icarus
def verilog_path(cell):
    return ROOT / "cells" / "verilog" / f"{cell}.v"


def verilog_ports(cell):
    """(inputs, outputs) of the Verilog model, in declaration order, power pins excluded."""
    p = verilog_path(cell)
    try:
        text = p.read_text()
    except OSError as e:
        raise SimError(f"{p}: cannot read Verilog model ({e})")
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"`ifdef\s+USE_POWER_PINS.*?`endif", "", text, flags=re.S)
    if not re.search(rf"\bmodule\s+{re.escape(cell)}\b", text):
        raise SimError(f"{p}: no module {cell}")
    ins, outs = [], []
    for kind, names in re.findall(r"\b(input|output)\s+(?:wire\s+|reg\s+)?([^;]+);", text):
        for n in names.split(","):
            n = n.strip()
            if n:
                (ins if kind == "input" else outs).append(n)
    return ins, outs


def logical_inputs(cell, cdesc):
    """The logic inputs of a cell: a differential pair counts once (its true pin)."""
    ins, _ = verilog_ports(cell)
    comp = set((cdesc.get("pairs") or {}).values()) | set(cdesc.get("bias") or {})
    return [i for i in ins if i not in comp]


def logical_outputs(cell, cdesc):
    _, outs = verilog_ports(cell)
    comp = set((cdesc.get("pairs") or {}).values())
    return [o for o in outs if o not in comp]


def sequence(n):
    """Every input combination, then back down, so each input sees both edges."""
    combos = list(itertools.product((0, 1), repeat=n))
    return combos + combos[-2::-1] if n else [()]


def cell_sequence(cell, cdesc):
    """The vectors of a logic cell: its own `sequence` in cells.toml (a sequential cell: a list of
    vectors over the logical inputs, in their Verilog order), else every combination up and down."""
    lin = logical_inputs(cell, cdesc)
    seq = cdesc.get("sequence")
    if seq is None:
        return sequence(len(lin))
    if not isinstance(seq, list) or not seq or any(
            not isinstance(v, list) or len(v) != len(lin) or any(b not in (0, 1) for b in v) for v in seq):
        raise SimError(f"{DESC_FILE}: cell {cell}: `sequence` must be a non-empty list of 0/1 vectors "
                       f"over {lin}")
    return [tuple(v) for v in seq]


def icarus_outputs(cell, cdesc, vectors, workdir):
    """Simulate the Verilog model with Icarus on `vectors` (tuples over the logical inputs);
    return one dict {output: 0/1/None} per vector (None for x or z)."""
    ins, outs = verilog_ports(cell)
    pairs = cdesc.get("pairs") or {}
    lin, lout = logical_inputs(cell, cdesc), logical_outputs(cell, cdesc)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {i} = 1'b0;" for i in ins]
    lines += [f"  wire {o};" for o in outs]
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    lines.append(f"  {cell} dut ({conns});")
    lines.append("  initial begin")
    for v in vectors:
        for name, bit in zip(lin, v):
            lines.append(f"    {name} = 1'b{bit};")
            if name in pairs:
                lines.append(f"    {pairs[name]} = 1'b{1 - bit};")
        lines.append("    #1;")
        lines.append('    $display("VEC ' + " ".join(f"{o}=%b" for o in lout) + '"'
                     + "".join(f", {o}" for o in lout) + ");")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = workdir / f"{cell}_tb.v"
    tb.write_text("\n".join(lines) + "\n")
    vvp = workdir / f"{cell}_tb.vvp"
    need_tools(ngspice=False, icarus=True)
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), str(verilog_path(cell))],
                       capture_output=True, text=True)
    if r.returncode:
        raise SimError(f"{verilog_path(cell)}: iverilog failed: {(r.stderr or r.stdout).strip().splitlines()[0]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    res = []
    for line in r.stdout.splitlines():
        if line.startswith("VEC"):
            d = {}
            for kv in line.split()[1:]:
                k, _, v = kv.partition("=")
                d[k] = int(v) if v in ("0", "1") else None
            res.append(d)
    if r.returncode or len(res) != len(vectors):
        raise SimError(f"{verilog_path(cell)}: Icarus run gave {len(res)} of {len(vectors)} vectors")
    return res


# ---------------------------------------------------------------- extracted netlists
def ext_path(cell):
    return BUILD / "extract" / cell / f"{cell}.rc.spice"


def extract(cell, gds=None):
    """Magic R+C extraction of build/gds/<cell>.gds into build/extract/<cell>/."""
    from ug130 import tools
    gds = Path(gds) if gds else BUILD / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise SimError(f"{gds}: no layout (run make cells)")
    out = tools.magic_extract(gds, cell, BUILD / "extract" / cell, mode="rc")
    return out


def read_netlist(netlist):
    """The text of a SPICE netlist; one clear error naming the file when it cannot be read."""
    try:
        return Path(netlist).read_text()
    except OSError as e:
        raise SimError(f"{netlist}: cannot read netlist ({e})")


def subckt_ports(netlist, cell):
    text = read_netlist(netlist)
    lines = text.splitlines()
    for k, line in enumerate(lines):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            for cont in lines[k + 1:]:          # SPICE continuation lines
                if not cont.startswith("+"):
                    break
                w += cont[1:].split()
            return [x for x in w[2:] if "=" not in x]
    raise SimError(f"{netlist}: no .subckt {cell}")


def subckt_body(netlist, cell):
    """The lines of .subckt cell ... .ends (continuation lines joined)."""
    text = read_netlist(netlist)
    lines, inside = [], False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside = True
            continue
        if inside and w[0].lower() == ".ends":
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    raise SimError(f"{netlist}: no complete .subckt {cell}")


def instance(iname, cell, ports, nets):
    """X line connecting subcircuit ports by name; every port must be given."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SimError(f"{cell}: no connection for port(s) {missing} of instance {iname}")
    return f"X{iname} " + " ".join(nets[p] for p in ports) + f" {cell}"


# ---------------------------------------------------------------- ngspice
def header(corner, title):
    return "\n".join([f"* {title}", f'.lib "{model_lib(corner["model"])}" {corner["model"]}',
                      f".temp {corner['temp']}", ""])


def run_ngspice(deck_text, workdir, name):
    """Write <workdir>/<name>.sp with the kit's spinit (and `set num_threads=1`) as .spiceinit,
    run ngspice in batch (ug130.tools.ngspice_popen), return {lower-case name: float} of every
    `name = value` line printed."""
    try:
        proc = ngspice_popen(deck_text, workdir, name)
    except ToolError as e:
        raise SimError(str(e))
    return _collect(proc, workdir, name)


def _collect(proc, workdir, name):
    # stdout and stderr apart: a stderr note (e.g. gmin stepping) written in the middle of a
    # printed `name = value` line would cut the value
    out, err = proc.communicate()
    log = Path(workdir) / f"{name}.log"
    log.write_text(out + ("\n* stderr:\n" + err if err else ""))
    both = out + err
    if proc.returncode != 0 or "Error" in both and "simulation(s) aborted" in both:
        raise SimError(f"{Path(workdir) / (name + '.sp')}: ngspice failed (exit {proc.returncode}), see {log}")
    vals = {}
    for line in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return vals


def need(vals, keys, where):
    miss = [k for k in keys if k.lower() not in vals]
    if miss:
        raise SimError(f"{where}: ngspice printed no value for {miss[:5]}{' ...' if len(miss) > 5 else ''}")
    return {k: vals[k.lower()] for k in keys}


if __name__ == "__main__":
    # `python ugsim.py liberty-cells`: the cells characterised into Liberty (for mk/liberty.mk)
    import sys
    if sys.argv[1:] == ["liberty-cells"]:
        # run by make at parse time ($(shell ...) in mk/liberty.mk): one line, never a traceback
        try:
            desc = load_desc()
            cells = sorted(c for c, d in desc.get("cell", {}).items() if d.get("liberty"))
        except SimError as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(2)
        except (AttributeError, TypeError) as e:     # a table where a value was expected, or so
            print(f"error: {DESC_FILE}: not a valid cell description file ({e})", file=sys.stderr)
            sys.exit(2)
        if not cells:
            print(f"error: {DESC_FILE}: no cell with liberty = true", file=sys.stderr)
            sys.exit(2)
        print(" ".join(cells))
    else:
        print("usage: ugsim.py liberty-cells", file=sys.stderr)
        sys.exit(2)
