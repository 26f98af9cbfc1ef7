"""Run LibreCell's lclayout on one cell with our technology file (tech/lclayout_tech.py).

    python -m ug130.lclayout_run NETLIST CELL OUTDIR

Writes OUTDIR/CELL.gds and OUTDIR/CELL.lef (and OUTDIR/CELL.lclayout.log).

lclayout lives in its own venv, build/lclayout-venv (make target in mk/lclayout.mk), so the
main venv is untouched.  Started from any other interpreter, this module re-runs itself under
that venv's python with src/ on PYTHONPATH.

Inside the lclayout venv it:
  1. fixes lclayout 0.0.18's notch filler for klayout 0.30 at run time (no site-packages edit):
     with klayout 0.30, `Region.each()` yields PolygonWithProperties and `Region += shape`
     fails with "multiple conversion constructors ... PolygonWithProperties to Region".  The
     module `lclayout.standalone` gets a `pya` namespace whose Region accepts such a shape;
     everything else is klayout.db unchanged;
  2. runs lclayout's own command line with --ignore-lvs: its built-in LVS compares NMOS/PMOS
     classes against NFET_01V8/PFET_01V8 names and reports FAILED on matching circuits; the
     judge is Magic + netgen (ug130.tools), run by the caller;
  3. post-processes the rails to the template (tech/template.toml [rails]): lclayout draws one
     rail width on every power layer and, at a 0.48 um unit cell, no rail mcon at all.  The met1
     rail is widened to met1_width and an mcon is dropped at x = mcon_pitch/2 + i*mcon_pitch on
     both rails (skipped where lclayout already put one that close); same-net met1 notches
     this leaves against lclayout's pads are filled; the LEF power pins' met1 rectangles are
     rewritten to the same width.

lclayout 0.0.18 is not fully deterministic (seen: two different routings of each cell over six
runs, PYTHONHASHSEED fixed or not; all passed our checks).  Each run must pass them anew.
"""
import os
import re
import subprocess
import sys
import types
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TECH_FILE = ROOT / "tech" / "lclayout_tech.py"
LC_VENV = ROOT / "build" / "lclayout-venv"
LC_PY = LC_VENV / "bin" / "python"


class RunError(RuntimeError):
    pass


def _check_netlist(netlist, cell):
    p = Path(netlist)
    if not p.is_file():
        raise RunError(f"{netlist}: netlist not found")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", p.read_text(errors="replace"), re.I | re.M)
    if cell not in names:
        raise RunError(f"{netlist}: no .subckt {cell} (found: {', '.join(names) or 'none'})")


def _patch_notch_filler():
    import klayout.db as kdb
    import lclayout.standalone as st

    class _Region(kdb.Region):
        def __iadd__(self, other):
            if isinstance(other, kdb.PolygonWithProperties):
                self.insert(other)
                return self
            return super().__iadd__(other)

    if not hasattr(kdb, "PolygonWithProperties"):
        return                      # klayout < 0.30: nothing to fix
    ns = types.ModuleType("pya_ug130")
    ns.__dict__.update(kdb.__dict__)
    ns.Region = _Region
    st.pya = ns


def _run_lclayout(netlist, cell, outdir):
    import lclayout.standalone as st
    _patch_notch_filler()
    log = outdir / f"{cell}.lclayout.log"
    if log.exists():
        log.unlink()
    argv = ["lclayout", "--cell", cell, "--netlist", str(netlist), "--tech", str(TECH_FILE),
            "--output-dir", str(outdir), "--ignore-lvs", "--log", str(log)]
    old = sys.argv
    sys.argv = argv
    try:
        st.main()
    except SystemExit as e:
        if e.code not in (None, 0):
            raise RunError(f"lclayout exited {e.code} on {cell} (log {log})")
    except Exception as e:
        raise RunError(f"lclayout failed on {cell}: {type(e).__name__}: {e} (log {log})")
    finally:
        sys.argv = old
    for ext in ("gds", "lef"):
        if not (outdir / f"{cell}.{ext}").exists():
            raise RunError(f"lclayout wrote no {cell}.{ext} in {outdir} (log {log})")


def _fix_rails(outdir, cell):
    import tomllib
    import klayout.db as kdb
    with open(ROOT / "tech" / "template.toml", "rb") as f:
        T = tomllib.load(f)
    R, K = T["rails"], T["rules"]
    gds = outdir / f"{cell}.gds"
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise RunError(f"{gds}: no cell {cell}")
    dbu = ly.dbu

    def u(v):
        return int(round(v / dbu))

    met1 = ly.layer(68, 20)
    mcon = ly.layer(67, 44)
    li1 = ly.layer(67, 20)
    bnd = kdb.Region(top.begin_shapes_rec(ly.layer(235, 4))).bbox()
    if bnd.empty():
        raise RunError(f"{gds}: no prBoundary (235/4) in {cell}")
    w, h = bnd.width(), bnd.height()
    if h != u(T["cell"]["height"]):
        raise RunError(f"{gds}: cell height {h * dbu} is not the template's {T['cell']['height']}")
    half = u(R["met1_width"]) // 2
    existing = kdb.Region(top.begin_shapes_rec(mcon))
    li = kdb.Region(top.begin_shapes_rec(li1))
    s, sp = u(K["mcon"]), u(K["mcon_space"])
    for y in (0, h):
        top.shapes(met1).insert(kdb.Box(0, y - half, w, y + half))
        x = u(R["mcon_pitch"]) // 2
        while x + s // 2 <= w:
            b = kdb.Box(x - s // 2, y - s // 2, x + s // 2, y + s // 2)
            near = existing.interacting(kdb.Region(b.enlarged(sp - 1, sp - 1)))
            # An mcon needs li1 below it: the li1 rail (li1_width) covers y +- li1_width/2.
            if near.is_empty() and (kdb.Region(b) - li).is_empty():
                top.shapes(mcon).insert(b)
            x += u(R["mcon_pitch"])
    # The wider rail leaves same-net notches against lclayout's own met1 pads near the rail
    # (e.g. 0.09 between a source pad and the rail edge): fill notches below the relaxed met1
    # space with the box spanned by the two edges.
    m1space = u(T["relaxed"]["met1_space"])
    for _ in range(2):
        merged = kdb.Region(top.begin_shapes_rec(met1)).merged()
        # Projection metrics: each edge pair covers only the facing parts, so the fill stays
        # between the two edges and never grows a corner towards another net.
        for ep in merged.notch_check(m1space, False, kdb.Metrics.Projection):
            top.shapes(met1).insert(ep.bbox())
    ly.write(str(gds))

    # LEF: power pins' met1 rectangles to the same width.
    lef = outdir / f"{cell}.lef"
    text = lef.read_text()
    hw = R["met1_width"] / 2
    out, layer, pin = [], None, None
    for line in text.splitlines():
        t = line.split()
        # lclayout's LEF writer upper-cases the macro name; the GDS cell keeps the netlist's.
        if t[:1] in (["MACRO"], ["FOREIGN"], ["END"]) and len(t) > 1 and t[1] == cell.upper():
            line = line.replace(t[1], cell, 1)
        if t[:1] == ["PIN"]:
            pin = t[1]
        elif t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"] and layer == "met1" and pin in ("VPWR", "VGND", "VDD", "GND", "VSS"):
            x0, y0, x1, y1 = map(float, t[1:5])
            yc = round((y0 + y1) / 2, 4)
            line = re.sub(r"RECT.*", f"RECT {x0:.3f} {yc - hw:.3f} {x1:.3f} {yc + hw:.3f} ;", line)
        out.append(line)
    lef.write_text("\n".join(out) + "\n")


def run(netlist, cell, outdir):
    """Generate OUTDIR/CELL.gds and .lef; returns the GDS path.  Raises RunError."""
    netlist, outdir = Path(netlist).resolve(), Path(outdir).resolve()
    _check_netlist(netlist, cell)
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        import lclayout  # noqa: F401
    except ImportError:
        return _run_in_venv(netlist, cell, outdir)
    _run_lclayout(netlist, cell, outdir)
    _fix_rails(outdir, cell)
    return outdir / f"{cell}.gds"


def _run_in_venv(netlist, cell, outdir):
    if not LC_PY.exists():
        raise RunError(f"{LC_PY}: lclayout venv missing (run: make build/lclayout-venv/.stamp)")
    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT / "src") + os.pathsep + env.get("PYTHONPATH", "")
    r = subprocess.run([str(LC_PY), "-m", "ug130.lclayout_run", str(netlist), cell, str(outdir)],
                       env=env, capture_output=True, text=True)
    if r.returncode != 0:
        msg = (r.stderr.strip().splitlines() or [f"exit {r.returncode}"])[-1]
        raise RunError(msg.split("lclayout_run: ", 1)[-1])
    return outdir / f"{cell}.gds"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m ug130.lclayout_run NETLIST CELL OUTDIR", file=sys.stderr)
        return 2
    try:
        gds = run(*argv)
    except RunError as e:
        print(f"lclayout_run: {e}", file=sys.stderr)
        return 1
    print(gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
