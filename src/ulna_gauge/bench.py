"""Benchmark (not a timed test): the kit on all of sky130_fd_sc_hd with -j 2, beside Magic drc(full).

  python -m ulna_gauge.bench [--jobs 2] [--magic-sample 40] [--out reports/qa/benchmark.md]

The kit: one `ulna-gauge check` process over the whole library (GDS + LEF + Liberty + tech LEF, every
check), wall time measured around the process; per-cell time is the worker time of each cell
(cells.csv). Magic: one process reads the library GDS once, then for a sample of cells (every k-th
cell of the sorted list) runs `drc check; drc catchup` (style drc(full), set once) and times each cell with
`::tcl::clock::milliseconds`; the full-library Magic time is the sample mean times the cell count plus the
GDS read, for one process (Magic's DRC is single-threaded; the 2-process figure is that divided by 2,
an idealisation that is stated as such)."""
from __future__ import annotations

import argparse
import csv
import os
import platform
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
HD = PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd"
MAGICRC = PDK_ROOT / PDK / "libs.tech/magic" / f"{PDK}.magicrc"
TECH_TAG = "ulna-gauge-magic-tech:"


class BenchError(RuntimeError):
    """One line naming the missing tool or file, or the run that failed."""


def need_tool(name):
    if shutil.which(name) is None:
        raise BenchError(f"{name}: not found on PATH")


def need_file(path, what):
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"{p}: missing ({what})")
    if p.stat().st_size == 0:
        raise BenchError(f"{p}: empty ({what})")


def check_tech(output, what):
    """Magic started with a missing or foreign rc file exits 0 with its built-in "minimum" tech
    and finds no DRC error in any layout: the script prints the tech it loaded first, and
    anything but the kit's ($PDK) is a failure."""
    m = re.search(rf"^{TECH_TAG} (\S*)", output, re.M)
    if m is None or m.group(1) != PDK:
        raise BenchError(f"magic ({what}): tech {m.group(1) if m else '(none)'!r} loaded, not {PDK!r} "
                         f"(rc file {MAGICRC})")


def magic_probe(work):
    """Magic with the kit's rc file, printing the loaded tech only: a few seconds, before the
    long kit run."""
    tcl = work / "magic_tech.tcl"
    tcl.write_text(f'puts "{TECH_TAG} [tech name]"\nquit -noprompt\n')
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                       capture_output=True, text=True, cwd=work)
    check_tech(r.stdout, "tech probe")


def run_kit(jobs, work):
    cmd = [sys.executable, "-m", "ulna_gauge.cli", "check", "--gds", str(HD / "gds/sky130_fd_sc_hd.gds"),
           "--lef", str(HD / "lef/sky130_fd_sc_hd.lef"), "--lib", str(HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
           "--tech", str(HD / "techlef/sky130_fd_sc_hd__nom.tlef"), "--name", "sky130_fd_sc_hd",
           "-j", str(jobs), "--out", str(work / "kit")]
    t0 = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.time() - t0
    if r.returncode > 1:
        raise SystemExit(f"bench: ulna-gauge failed (exit {r.returncode}): {r.stderr.strip().splitlines()[-1:]}")
    with open(work / "kit/cells.csv") as f:
        rows = list(csv.DictReader(f))
    per = {row["cell"]: float(row["seconds"]) for row in rows}
    # Liberty parsing alone (liberty-parser), measured in this process
    from ulna_gauge.liberty_io import load_liberty
    t1 = time.time()
    load_liberty(str(HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    t_lib = time.time() - t1
    return dict(wall=wall, per=per, summary=r.stdout.strip().splitlines()[-1], t_lib=t_lib, cmd=" ".join(cmd))


MAGIC_TCL = """
puts "{tag} [tech name]"
set t0 [::tcl::clock::milliseconds]
gds readonly true
gds read {gds}
set tread [expr {{[::tcl::clock::milliseconds] - $t0}}]
set fo [open {out} w]
puts $fo "READ $tread"
set t0 [::tcl::clock::milliseconds]
drc euclidean on
drc style drc(full)
set tstyle [expr {{[::tcl::clock::milliseconds] - $t0}}]
puts $fo "STYLE $tstyle"
foreach c {{{cells}}} {{
    set t1 [::tcl::clock::milliseconds]
    load $c
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {{why boxes}} [drc listall why] {{ incr n [llength $boxes] }}
    puts $fo "$c [expr {{[::tcl::clock::milliseconds] - $t1}}] $n"
    flush $fo
}}
close $fo
quit -noprompt
"""


def run_magic(cells, work):
    rc = MAGICRC
    out = work / "magic_times.txt"
    tcl = work / "magic_bench.tcl"
    tcl.write_text(MAGIC_TCL.format(tag=TECH_TAG, gds=HD / "gds/sky130_fd_sc_hd.gds", out=out, cells=" ".join(cells)))
    t0 = time.time()
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], capture_output=True,
                       text=True, cwd=work)
    wall = time.time() - t0
    check_tech(r.stdout, "drc(full) sample")
    if not out.exists():
        raise SystemExit(f"bench: Magic wrote no timing file (exit {r.returncode}): {r.stderr.strip()[-300:]}")
    lines = out.read_text().split("\n")
    t_read = float(lines[0].split()[1]) / 1000
    t_style = float(lines[1].split()[1]) / 1000
    per = {}
    first = None
    for ln in lines[2:]:
        p = ln.split()
        if len(p) == 3:
            per[p[0]] = (float(p[1]) / 1000, int(p[2]))
            first = first or p[0]
    return dict(wall=wall, read=t_read, style=t_style, per=per, first=first)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ulna_gauge.bench")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--magic-sample", type=int, default=40)
    ap.add_argument("--out", default="reports/qa/benchmark.md")
    a = ap.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="ug-bench-") as d:
            work = Path(d)
            # every input and Magic with the kit's tech, before the long kit run
            for f, what in (("gds/sky130_fd_sc_hd.gds", "hd GDS"), ("lef/sky130_fd_sc_hd.lef", "hd LEF"),
                            ("lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "hd Liberty"),
                            ("techlef/sky130_fd_sc_hd__nom.tlef", "hd tech LEF")):
                need_file(HD / f, what)
            need_tool("magic")
            need_file(MAGICRC, "the kit's Magic rc file")
            magic_probe(work)
            kit = run_kit(a.jobs, work)
            cells = sorted(kit["per"])
            step = max(1, len(cells) // a.magic_sample)
            sample = cells[::step][:a.magic_sample]
            mg = run_magic(sample, work)
    except (BenchError, OSError) as e:
        print(f"bench: {e}", file=sys.stderr)
        return 2
    n = len(cells)
    kit_cell = sorted(kit["per"].values())
    # the first `drc check` of a session carries a one-time cost (Magic prepares the style's rules on
    # first use): it is kept once, the other cells are averaged
    t_first = mg["per"][mg["first"]][0]
    m_times = [v[0] for c, v in mg["per"].items() if c != mg["first"]]
    m_mean = statistics.mean(m_times)
    once = mg["read"] + mg["style"] + t_first
    m_full = once + m_mean * (n - 1)
    kit_on_sample = sum(kit["per"][c] for c in mg["per"])
    slow = sorted(kit["per"].items(), key=lambda kv: -kv[1])[:5]
    aff = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    host = (f"{platform.node()}: {os.cpu_count()} CPUs of which {aff} allowed to this run (CPU affinity), "
            f"{platform.processor() or platform.machine()}, Python {platform.python_version()}")
    md = f"""# Benchmark: ulna-gauge on sky130_fd_sc_hd beside Magic drc(full)

Made by `make qa-bench` (`python -m ulna_gauge.bench --jobs {a.jobs} --magic-sample {a.magic_sample}`) on {host}.
Not a timed test: numbers vary with the host and its load.

## The kit ({n} cells, -j {a.jobs}, every check)

| measure | seconds |
|---|---|
| whole run, wall (process start to exit, all {n} cells) | **{kit['wall']:.1f}** |
| wall per cell | {kit['wall'] / n:.3f} |
| of which: parsing the Liberty file (liberty-parser, measured alone) | {kit['t_lib']:.1f} |
| per-cell check time (worker), median | {statistics.median(kit_cell):.3f} |
| per-cell check time, mean / max | {statistics.mean(kit_cell):.3f} / {kit_cell[-1]:.3f} |
| per-cell check time, sum over cells (CPU in workers) | {sum(kit_cell):.1f} |

Slowest cells: {", ".join(f"`{c.replace('sky130_fd_sc_hd__', '')}` {s:.2f} s" for c, s in slow)}.
Run summary: {kit['summary']}

Target of issue 6: the whole hd library in under 2 minutes on 2 cores: **{'met' if kit['wall'] < 120 else 'NOT met'}** ({kit['wall']:.1f} s).

## Magic drc(full), sample of {len(mg['per'])} cells (every {step}th of the sorted list)

One Magic process (`magic -dnull -noconsole -rcfile sky130A.magicrc`), `gds read` of the library once,
`drc euclidean on; drc style drc(full)` once, then per cell `load; select top cell; drc check; drc catchup`,
timed in Tcl (`::tcl::clock::milliseconds`) and the boxes counted with `drc listall why`.

| measure | seconds |
|---|---|
| `gds read` of sky130_fd_sc_hd.gds | {mg['read']:.1f} |
| `drc euclidean on; drc style drc(full)` (once) | {mg['style']:.1f} |
| first `drc check` of the session (`{mg['first'].replace('sky130_fd_sc_hd__', '')}`, includes one-time rule preparation) | {t_first:.2f} |
| drc(full) per cell, mean of the other {len(m_times)} | {m_mean:.3f} |
| drc(full) per cell, median / max of the other {len(m_times)} | {statistics.median(m_times):.3f} / {max(m_times):.3f} |
| Magic process wall for the sample | {mg['wall']:.1f} |
| **all {n} cells, extrapolated** (read + style + first cell + mean x {n - 1}), one process | **{m_full:.1f}** |
| the same split over 2 processes (idealised: cell part x 1/2, each process pays the one-time part) | {once + m_mean * (n - 1) / 2:.1f} |
| the kit's per-cell check time on the same {len(mg['per'])} cells, sum | {kit_on_sample:.1f} |

The Magic figure is DRC only; the kit's covers its eight checks (grid, LEF vs layout, contacts, pin
access, abutment (the cell with itself in five placements, every neighbour edge profile left/right, the
flipped rows above and below with the stated neighbour set of checks/flipped.py), wells/taps (each cell
edge against every distinct edge of the library), relaxed rules, function). They are not the same work:
the comparison says what the kit costs beside one sign-off DRC pass, not which is faster at the same task.

Per-cell Magic sample (s, boxes): {", ".join(f"`{c.replace('sky130_fd_sc_hd__', '')}` {t:.2f}/{b}" for c, (t, b) in sorted(mg['per'].items()))}.
"""
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    Path(a.out).write_text(md)
    print(f"bench: kit {kit['wall']:.1f} s for {n} cells (-j {a.jobs}); Magic drc(full) ~{m_full:.1f} s extrapolated "
          f"from {len(mg['per'])} cells; wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
