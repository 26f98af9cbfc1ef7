"""ulna-gauge command line.

  ulna-gauge check --gds G --lef L [--lib LIB] [--spice NETLIST] [--tech TECH] --out DIR [--json FILE]

Exit codes: 0 no hard finding, 1 hard findings, 2 bad input or a tool failure."""
from __future__ import annotations

import argparse
import json
import multiprocessing as mp
import os
import re
import sys
import time
import traceback

from .findings import Finding
from . import report

CHECK_NAMES = ["grid", "lef_vs_layout", "contacts", "pin_access", "abutment", "wells", "relaxed", "function"]

_STATE = {}


def cores():
    """The CPUs this process may run on (its affinity: `taskset -c 0,1` gives 2), not the host's
    count: the default pool size of -j."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:          # not Linux
        return os.cpu_count() or 1


def _check_modules(names):
    import importlib
    return [(n, importlib.import_module(f"ulna_gauge.checks.{n}")) for n in names]


def _run_cell(name):
    from .checks import Ctx
    from .layout import CellGeom
    st = _STATE
    ly = st["layout"]
    t0 = time.time()
    out = []
    try:
        geom = CellGeom(ly, ly.cell(name))
        ctx = Ctx(geom, st["lef"].macros.get(name) if st["lef"] else None, st["tech"],
                  st["lib"].get(name) if st["lib"] else None, st["library"])
        ctx.lib_path = st.get("lib_path") or "Liberty"
        ctx.verilog = st["verilog"].get(name) if st.get("verilog") else None
        for cname, mod in st["modules"]:
            try:
                out.extend(mod.run(ctx))
            except Exception as e:
                out.append(Finding(name, cname, "tool.exception", "", None, None, "hard",
                                   f"check {cname} failed: {type(e).__name__}: {e}"))
                st.setdefault("tool_fail", True)
    except Exception as e:
        out.append(Finding(name, "input", "tool.exception", "", None, None, "hard",
                           f"{type(e).__name__}: {e}"))
    return name, out, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ulna-gauge", description="mechanical standard-cell library QA")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check", help="check a library (GDS + LEF [+ Liberty])")
    c.add_argument("--gds", required=True)
    c.add_argument("--lef", required=True)
    c.add_argument("--lib", help="Liberty file")
    c.add_argument("--spice", help="schematic netlist (checked to exist; not read by any check yet)")
    c.add_argument("--verilog", action="append", default=[],
                   help="Verilog model file or directory of *.v (function check, used where no --lib is given)")
    c.add_argument("--bias", help=r"regex of bias pins for the current-steering evaluation (default ^VB[NP]\w*$)")
    c.add_argument("--tech", help="template TOML or technology LEF (sites, tracks, pin grid, relaxed rules)")
    c.add_argument("--out", required=True, help="output directory (findings.csv/json, cells.csv, report.md)")
    c.add_argument("--json", help="write every finding as a JSON record to this file")
    c.add_argument("--name", help="library name for the report (default: LEF file stem)")
    c.add_argument("--cells", help="regular expression: only check matching cells")
    c.add_argument("--checks", default=",".join(CHECK_NAMES), help="comma list of checks")
    c.add_argument("--tap-cell", help="regex naming tap cells (default from --tech, else sky130 tap names)")
    c.add_argument("--tap-pitch", type=float, help="um between tap cells in a row")
    c.add_argument("--tap-reach", type=float, help="max um from a diffusion to a tap")
    c.add_argument("-j", "--jobs", type=int, default=cores(),
                   help="worker processes (default: the CPUs this process may run on)")
    c.add_argument("--report-md", help="also write the Markdown report here")
    a = ap.parse_args(argv)
    return check(a)


def check(a):
    from .lef import parse_lef, LefError
    from .layout import load_gds, GdsError
    from .tech import load_tech, TechError
    from .liberty_io import load_liberty, LibertyError
    from .checks.wells import LibraryCtx

    t_start = time.time()
    errors = []                 # one line each
    findings = []
    lib_name = a.name or os.path.splitext(os.path.basename(a.lef))[0]

    def bad(msg, cell=""):
        errors.append(msg)
        findings.append(Finding(cell, "input", "input.error", "", None, None, "hard", msg))

    lef = None
    try:
        lef = parse_lef(a.lef)
    except LefError as e:
        bad(str(e))
    try:
        tech = load_tech(a.tech, lef)
    except TechError as e:
        bad(str(e))
        tech = load_tech(None, lef)
    if a.tap_cell:
        tech.tap_pattern = a.tap_cell
    if a.tap_pitch:
        tech.tap_pitch = a.tap_pitch
    if a.tap_reach:
        tech.tap_reach = a.tap_reach
    ly = None
    try:
        ly = load_gds(a.gds)
    except GdsError as e:
        bad(str(e))
    lib = None
    if a.lib:
        try:
            lib = load_liberty(a.lib)
        except LibertyError as e:
            bad(str(e))
    verilog = {}
    if a.verilog:
        from .logic import load_verilog, ExprError
        try:
            verilog = load_verilog(a.verilog)
        except ExprError as e:
            bad(str(e))
    if a.bias:
        tech.bias_pattern = a.bias
    if a.spice and not os.path.exists(a.spice):
        bad(f"{a.spice}: SPICE netlist does not exist")

    cells = []
    if ly is not None:
        gds_cells = {ly.cell(i).name for i in range(ly.cells())}
        if lef is not None:
            for name, m in lef.macros.items():
                gname = m.foreign or name
                if name not in gds_cells:
                    bad(f"{a.gds}: cell {name} is in LEF {a.lef} but not in the GDS", name)
                else:
                    cells.append(name)
        else:
            cells = [c.name for c in ly.top_cells()]
        lib_cells = list(cells)
        if a.cells:
            rx = re.compile(a.cells)
            cells = [c for c in cells if rx.search(c)]
        if lib is not None:
            for name in cells:
                m = lef.macros.get(name) if lef else None
                physical_only = m is not None and not any(p.is_signal for p in m.pins.values())
                if name not in lib and not physical_only:
                    bad(f"{a.lib}: Liberty has no cell {name}", name)

    names = [n.strip() for n in a.checks.split(",") if n.strip()]
    unknown = [n for n in names if n not in CHECK_NAMES]
    if unknown:
        print(f"ulna-gauge: unknown check(s) {', '.join(unknown)}; known: {', '.join(CHECK_NAMES)}", file=sys.stderr)
        return 2
    cell_times = {}
    if cells:
        library = LibraryCtx(ly, lef, tech, [c for c in (gds_cells if ly else [])])
        if "abutment" in names:
            from .checks.neighbours import NeighbourSet
            library.neighbours = NeighbourSet(ly, lef, lib_cells, library.tap_cells)
            from .checks.flipped import FlipSet
            site_ws = [w for (w, h) in tech.sites.values()]
            library.flipset = FlipSet(ly, lib_cells, min(site_ws) if site_ws else None, library.tap_cells)
        _STATE.update(layout=ly, lef=lef, tech=tech, lib=lib, library=library, lib_path=a.lib, verilog=verilog, modules=_check_modules(names))
        if a.jobs > 1 and len(cells) > 4:
            ctxm = mp.get_context("fork")
            with ctxm.Pool(a.jobs) as pool:
                results = pool.map(_run_cell, cells, chunksize=4)
        else:
            results = [_run_cell(n) for n in cells]
        for name, fs, dt in results:
            findings.extend(fs)
            cell_times[name] = dt
    tool_fail = any(f.rule == "tool.exception" for f in findings)
    for f in findings:
        if f.rule == "tool.exception":
            errors.append(f"{f.cell}: {f.message}")
    elapsed = time.time() - t_start
    meta = dict(library=lib_name, gds=a.gds, lef=a.lef, lib=a.lib, tech=tech.source if a.tech else None,
                checks=names, cells=len(cells), seconds=round(elapsed, 2), jobs=a.jobs,
                tap_pattern=tech.tap_pattern, tap_pitch=tech.tap_pitch, tap_reach=tech.tap_reach)
    os.makedirs(a.out, exist_ok=True)
    summary = report.write_all(a.out, findings, cells, cell_times, meta, a.report_md)
    if a.json:
        with open(a.json, "w") as f:
            json.dump([x.as_dict() for x in findings], f, indent=1)
    for e in errors[:50]:
        print(f"ulna-gauge: {e}", file=sys.stderr)
    print(summary)
    if errors or tool_fail:
        return 2
    return 1 if any(f.severity == "hard" for f in findings) else 0


if __name__ == "__main__":
    sys.exit(main())
