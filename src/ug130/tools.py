"""Wrappers around the sign-off tools (Magic, KLayout, netgen).  The rest of the code never
builds a tool command line itself.  Every wrapper raises ToolError with one clear line when
the tool fails to run or its output cannot be read."""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
TECHDIR = PDK_ROOT / PDK / "libs.tech"
MAGICRC = TECHDIR / "magic" / f"{PDK}.magicrc"
KIT_DRC = TECHDIR / "klayout" / "drc" / f"{PDK}_mr.drc"
NETGEN_SETUP = TECHDIR / "netgen" / f"{PDK}_setup.tcl"


class ToolError(RuntimeError):
    pass


def need_tool(name):
    """`name` on PATH, else ToolError with one line naming it."""
    if shutil.which(name) is None:
        raise ToolError(f"{name}: not found on PATH")
    return name


def need_file(path, what):
    """`path` an existing, non-empty file, else ToolError with one line naming it and `what` it is."""
    p = Path(path)
    if not p.is_file():
        raise ToolError(f"{p}: missing ({what})")
    if p.stat().st_size == 0:
        raise ToolError(f"{p}: empty ({what})")
    return p


def cores():
    """The CPUs this process may run on (its affinity: `taskset -c 0,1` gives 2), not the host's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:          # not Linux
        return os.cpu_count() or 1


def jobs(var):
    """A pool size: $`var` if set (a whole number >= 1), else cores()."""
    v = os.environ.get(var, "").strip()
    if not v:
        return cores()
    if not v.isdigit() or int(v) < 1:
        raise ToolError(f"{var}={v!r}: not a whole number >= 1")
    return int(v)


def _run(cmd, cwd, log):
    need_tool(cmd[0])
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    with open(cwd / log, "w") as f:
        try:
            r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise ToolError(f"{cmd[0]}: not found on PATH")
    return r.returncode


def magic(script_text, workdir, name, rcfile=None):
    """Run a Magic Tcl script in batch mode with the kit's rc file.  Magic started with a missing
    or foreign rc file exits 0 with its built-in "minimum" tech and finds no DRC error in any
    layout, so the script first prints the tech that is loaded and anything but the kit's
    ($PDK) is a failure."""
    rcfile = Path(rcfile or MAGICRC)
    need_tool("magic")
    need_file(rcfile, "the kit's Magic rc file")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(f'puts "ug130-magic-tech: [tech name]"\n{script_text}\nquit -noprompt\n')
    rc = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.name)],
              workdir, f"{name}.log")
    log = (workdir / f"{name}.log").read_text(errors="replace")
    m = re.search(r"^ug130-magic-tech: (\S*)", log, re.M)
    if m is None or m.group(1) != PDK:
        raise ToolError(f"magic on {name}: tech {m.group(1) if m else '(none)'!r} loaded, not {PDK!r} "
                        f"(rc file {rcfile}); see {workdir / (name + '.log')}")
    if rc != 0 or "Error while reading" in log:
        raise ToolError(f"magic failed on {name} (exit {rc}); see {workdir / (name + '.log')}")
    return log


def magic_drc(gds, top, workdir):
    """Magic drc(full) on TOP of GDS.  Returns (count of error boxes, {rule text: count})."""
    out = Path(workdir) / f"{top}.magic_drc.json"
    magic(f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set f [open {out.resolve()} w]
set res {{}}
foreach {{why boxes}} [drc listall why] {{ lappend res [list $why [llength $boxes]] }}
puts $f "\\["
set first 1
foreach r $res {{
  set w [string map {{\\" '}} [lindex $r 0]]
  if {{!$first}} {{ puts $f "," }}
  puts -nonewline $f "\\[\\"$w\\", [lindex $r 1]\\]"
  set first 0
}}
puts $f "\\]"
close $f
""", workdir, f"{top}.magic_drc")
    if not out.exists():
        raise ToolError(f"magic wrote no DRC result for {top} ({out})")
    rows = json.loads(out.read_text())
    detail = {w: n for w, n in rows}
    return sum(detail.values()), detail


def klayout_drc(gds, top, deck, workdir, kit=True, params=None):
    """Run a KLayout DRC deck; returns (item count, {category: count})."""
    import klayout.rdb as rdb
    workdir = Path(workdir).resolve()
    report = workdir / f"{top}.{Path(deck).stem}.lyrdb"
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}"]
    if kit:
        cmd += ["-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
    for k, v in (params or {}).items():
        cmd += ["-rd", f"{k}={v}"]
    rc = _run(cmd, workdir, f"{top}.{Path(deck).stem}.log")
    if rc != 0 or not report.exists():
        raise ToolError(f"klayout {Path(deck).name} failed on {top} (exit {rc}); "
                        f"see {workdir / (top + '.' + Path(deck).stem + '.log')}")
    db = rdb.ReportDatabase("r")
    db.load(str(report))
    detail = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        detail[cat] = detail.get(cat, 0) + 1
    return db.num_items(), detail


def kit_drc(gds, top, workdir):
    """The kit's KLayout deck with FEOL, BEOL and OFFGRID on."""
    need_file(KIT_DRC, "the kit's KLayout DRC deck")
    return klayout_drc(gds, top, KIT_DRC, workdir, kit=True)


def relaxed_drc(gds, top, workdir):
    """Our relaxed deck, values from tech/template.toml [relaxed]."""
    from .template import TECH, T
    params = {k: v for k, v in T["relaxed"].items() if k.endswith("_space")}
    return klayout_drc(gds, top, TECH / "ug130_relaxed.drc", workdir, kit=False, params=params)


def magic_extract(gds, top, workdir, mode="lvs"):
    """Extract TOP of GDS; returns the path of the SPICE netlist.
    mode 'lvs': devices only (`ext2spice lvs`), for netgen.
    mode 'c':   devices and every capacitor (`cthresh 0`), TOP flattened first.
    mode 'rc':  devices, `extresist`'s resistor network and the capacitors of the 'c' netlist
                spread over its subnodes (ug130.pex.merge): each capacitance counted once.  Both
                netlists come from one Magic run on one flat extraction; the 'c' netlist is kept
                beside it as <top>.c.spice."""
    workdir = Path(workdir).resolve()
    out = workdir / f"{top}.{mode}.spice"
    extdir = workdir / f"ext_{mode}"
    extdir.mkdir(parents=True, exist_ok=True)
    for old in [out, *extdir.glob("*")]:
        if old.is_file():
            old.unlink()
    head = f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
"""
    if mode != "lvs":
        # flat: extresist is unreliable on a hierarchy, and ext2spice's hierarchical output
        # changes the capacitance totals (`ext2spice lvs` turns it on)
        head += f"""flatten ug130_flat
load ug130_flat
cellname delete {top} -noprompt
cellname rename ug130_flat {top}
select top cell
"""
    head += f"""extract path {extdir}
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice path {extdir}
"""
    if mode == "lvs":
        body = f"ext2spice lvs\next2spice -o {out}"
    elif mode in ("c", "rc"):
        cnet = workdir / f"{top}.c.spice"         # = out in mode 'c'
        body = f"""ext2spice hierarchy off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {cnet}"""
        if mode == "rc":
            body += f"""
ext2sim labels on
ext2sim -p {extdir}
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o {workdir / (top + '.rnet.spice')}"""
    else:
        raise ToolError(f"magic_extract: unknown mode {mode!r} (lvs, c or rc)")
    magic(head + body + "\n", workdir, f"{top}.extract_{mode}")
    if mode == "rc":
        from . import pex
        cnet, rnet = workdir / f"{top}.c.spice", workdir / f"{top}.rnet.spice"
        resext = [p for p in (extdir / f"{top}.res.ext", workdir / f"{top}.res.ext") if p.exists()]
        ext = [p for p in (extdir / f"{top}.ext", workdir / f"{top}.ext") if p.exists()]
        for p, what in ((cnet, "C-only netlist"), (rnet, "extresist netlist")):
            if not p.exists():
                raise ToolError(f"magic extraction wrote no {what} for {top} ({p})")
        if not resext or not ext:
            raise ToolError(f"magic wrote no {top}.{'res.ext' if not resext else 'ext'} for {top} "
                            f"(in {workdir})")
        try:
            pex.merge(cnet, rnet, resext[0], top, out, ext[0])
        except pex.PexError as e:
            raise ToolError(str(e))
    if not out.exists():
        raise ToolError(f"magic extraction wrote no netlist for {top} ({out})")
    return out


def netgen_lvs(layout, schematic, top, workdir):
    """netgen LVS; returns (ok, reason).  ok only if the circuits match uniquely and no
    property errors were found."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.lvs.out"
    setup = workdir / "netgen_setup.tcl"
    setup.write_text(need_file(NETGEN_SETUP, "the kit's netgen setup").read_text())
    rc = _run(["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
               str(setup), str(report)], workdir, f"{top}.lvs.log")
    if not report.exists():
        raise ToolError(f"netgen wrote no report for {top} (exit {rc})")
    text = report.read_text(errors="replace")
    if "has no elements and/or nodes" in text:
        # A cell without devices (fill, tap): netgen does not compare it.  Compare the
        # subcircuit ports (a short between two rails leaves one port fewer) and require
        # that the layout has no devices either.
        lay, sch = _subckt(layout, top), _subckt(schematic, top)
        if lay is None or sch is None:
            return False, "subcircuit not found"
        if lay[1] or sch[1]:
            return False, f"device count differs ({lay[1]} vs {sch[1]})"
        if sorted(lay[0]) != sorted(sch[0]):
            return False, f"ports differ: layout {sorted(lay[0])} vs schematic {sorted(sch[0])}"
        return True, "match (no devices; ports compared)"
    if "Property errors were found" in text:
        return False, "property errors"
    if re.search(r"Circuits match uniquely", text) and "do not match" not in text \
            and "Netlists do not match" not in text:
        return True, "match"
    return False, "netlists do not match"


def _subckt(path, top):
    """(ports, number of device lines) of subcircuit TOP in a SPICE file, or None."""
    ports, n, inside = None, 0, False
    for line in Path(path).read_text(errors="replace").splitlines():
        w = line.split()
        if not w or line.startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == top:
            ports, inside = [x for x in w[2:] if "=" not in x], True
        elif inside and w[0].lower() == ".ends":
            return ports, n
        elif inside and w[0][0].upper() in "XMRCDQ":
            n += 1
    return None


SPINIT = TECHDIR / "ngspice" / "spinit"
KIT_MODEL_LIB = TECHDIR / "combined" / "sky130.lib.spice"
MODEL_DIR = Path(__file__).resolve().parents[2] / "build" / "models"


def model_lib(section):
    """The kit's model library cut down to one section (`tt`, `ss`, ...): a run-time file
    build/models/<PDK>__<section>.lib holding only that `.lib <section>` ... `.endl` block, with
    its includes made absolute.  Use it as `.lib "<path>" <section>`: the same models and
    parameters as the kit's combined/sky130.lib.spice, but ngspice then reads one section's
    files instead of all 19 sections' (measured: 0.2 s instead of 7 s to load, one nfet .op
    current equal to the last digit; tests/test_tools.py)."""
    out = MODEL_DIR / f"{PDK}__{section}.lib"
    need_file(KIT_MODEL_LIB, "the kit's ngspice model library")
    if out.exists() and out.stat().st_mtime >= KIT_MODEL_LIB.stat().st_mtime:
        return out
    try:
        lines = KIT_MODEL_LIB.read_text().splitlines()
    except OSError as e:
        raise ToolError(f"{KIT_MODEL_LIB}: cannot read the kit's model library ({e.strerror})")
    base = KIT_MODEL_LIB.parent
    keep, inside = [], False
    for ln in lines:
        w = ln.split()
        if not inside and w[:2] == [".lib", section]:
            inside = True
        if inside:
            if w and w[0].lower() == ".include":
                f = ln.split(None, 1)[1].strip().strip('"')
                ln = f'.include "{f if os.path.isabs(f) else base / f}"'
            keep.append(ln)
            if w[:2] == [".endl", section]:
                break
    if not keep or keep[-1].split()[:2] != [".endl", section]:
        raise ToolError(f"{KIT_MODEL_LIB}: no complete section `.lib {section}` ... `.endl {section}`")
    MODEL_DIR.mkdir(parents=True, exist_ok=True)
    import tempfile
    fd, tmp = tempfile.mkstemp(prefix=f".{section}.", dir=MODEL_DIR)
    with os.fdopen(fd, "w") as f:
        f.write(f"* {KIT_MODEL_LIB}, section {section} only (written by ug130.tools.model_lib)\n"
                + "\n".join(keep) + "\n")
    os.replace(tmp, out)
    return out


# Every ngspice run reads this after the kit's spinit: one thread per process (ngspice-45 runs two
# OpenMP threads otherwise, whatever OMP_NUM_THREADS says); parallelism comes from the pools.
SPICEINIT_OURS = "* ug130: one thread per ngspice process\nset num_threads=1\n"


def write_spiceinit(workdir):
    """Put the kit's spinit and `set num_threads=1` beside decks in `workdir` as .spiceinit,
    atomically: ngspice processes already starting in the same folder never read a half-written
    file (one that did ran without the kit's `set ngbehavior=hsa`)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = need_file(SPINIT, "the kit's ngspice spinit").read_text()
    import tempfile
    fd, tmp = tempfile.mkstemp(prefix=".spiceinit.", dir=workdir)    # unique per process and thread
    with os.fdopen(fd, "w") as f:
        f.write(text + SPICEINIT_OURS)
    os.replace(tmp, workdir / ".spiceinit")


def ngspice_popen(deck_text, workdir, name, stderr=subprocess.PIPE):
    """The one place an ngspice process starts: <workdir>/<name>.sp written, .spiceinit
    (write_spiceinit) beside it, `ngspice -b` started in <workdir> with stdout piped."""
    need_tool("ngspice")
    workdir = Path(workdir)
    write_spiceinit(workdir)
    (workdir / f"{name}.sp").write_text(deck_text)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=subprocess.PIPE,
                            stderr=stderr, text=True)


def ngspice_values(deck_text, workdir, name):
    """Run `deck_text` as <workdir>/<name>.sp in batch ngspice (kit spinit beside it; log in
    <name>.log).  Returns (exit code, {printed name (lower case): float}) from every
    `name = value` line ngspice printed."""
    workdir = Path(workdir)
    proc = ngspice_popen(deck_text, workdir, name)
    out, err = proc.communicate()
    (workdir / f"{name}.log").write_text(out + err)
    return proc.returncode, printed_values(out)


def printed_values(stdout):
    """{printed name (lower case): float} of every `name = value` line of ngspice's output."""
    vals = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, _, v = line.partition(" = ")
            try:
                vals[k.strip().lower()] = float(v.split()[0])
            except (ValueError, IndexError):
                pass
    return vals


# What each kind of run needs from the machine, checked by an entry point before it does any work
# (one ToolError line naming the missing tool or kit file, not a failure minutes later).
def need_magic():
    need_tool("magic")
    need_file(MAGICRC, "the kit's Magic rc file")


def need_klayout():
    need_tool("klayout")
    need_file(KIT_DRC, "the kit's KLayout DRC deck")


def need_netgen():
    need_tool("netgen")
    need_file(NETGEN_SETUP, "the kit's netgen setup")


def need_ngspice():
    need_tool("ngspice")
    need_file(SPINIT, "the kit's ngspice spinit")
    need_file(KIT_MODEL_LIB, "the kit's ngspice model library")
