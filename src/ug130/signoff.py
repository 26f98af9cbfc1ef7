"""Sign-off of one cell: DRC in context (between taps, abutment array), LVS, extraction,
XOR against the kit.  Writes build/signoff/<cell>.csv (one row) and a JSON with details.

    python -m ug130.signoff CELL            # one cell (a Make file target per cell)
    python -m ug130.signoff --table         # reports/signoff.{csv,md} from all rows
"""
import csv
import json
import sys
from pathlib import Path

import gdstk

from . import kitxor, tools
from .template import HEIGHT, ROOT, T

BUILD = ROOT / "build"
TAP = T["library"]["name"] + "__tap_1"
COLUMNS = ["cell", "magic_drc", "klayout_drc", "relaxed_drc", "abut_magic_drc",
           "abut_klayout_drc", "lvs", "kit_equal"]


def gds_path(cell):
    return BUILD / "gds" / f"{cell}.gds"


def contexts(cell, workdir, gds=None):
    """Write <cell>__taps (tap + cell + tap) and <cell>__abut (tap, cell, cell, mirrored cell,
    tap; a second row flipped about the shared VPWR rail) into one GDS.  Returns its path."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for name in {cell, TAP}:
        src = gdstk.read_gds(str(gds if (gds and name == cell) else gds_path(name)))
        for c in src.cells:
            if c.name not in cells:
                cells[c.name] = c
                lib.add(c)
    w = round(_width(cell, gds), 4)
    tw = round(_width(TAP), 4)
    taps = gdstk.Cell(f"{cell}__taps")
    taps.add(gdstk.Reference(cells[TAP], (0, 0)))
    taps.add(gdstk.Reference(cells[cell], (tw, 0)))
    taps.add(gdstk.Reference(cells[TAP], (tw + w, 0)))
    row = gdstk.Cell(f"{cell}__row")
    # tap, cell, cell, mirrored cell, tap; wide cells get a tap after the second cell so that
    # every diffusion stays within the tap pitch of the template ([tap] row_tap_pitch)
    seq = ["tap", "cell", "cell"]
    if 3 * w > 2 * T["tap"]["row_tap_pitch"]:
        seq.append("tap")
    seq += ["mirror", "tap"]
    x = 0.0
    for kind in seq:
        if kind == "tap":
            row.add(gdstk.Reference(cells[TAP], (x, 0)))
            x += tw
        elif kind == "cell":
            row.add(gdstk.Reference(cells[cell], (x, 0)))
            x += w
        else:   # mirrored copy (MY): rotate 180 degrees and reflect about x
            row.add(gdstk.Reference(cells[cell], (x + w, 0), rotation=3.141592653589793,
                                    x_reflection=True))
            x += w
    abut = gdstk.Cell(f"{cell}__abut")
    abut.add(gdstk.Reference(row, (0, 0)))
    abut.add(gdstk.Reference(row, (0, 2 * HEIGHT), x_reflection=True))   # flipped row, shares VPWR
    for c in (taps, row, abut):
        lib.add(c)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    out = Path(workdir) / f"{cell}.ctx.gds"
    lib.write_gds(str(out))
    return out


def _width(cell, gds=None):
    from .lefgen import boundary
    return boundary(gds or gds_path(cell), cell)[2]


def preflight():
    """Every tool and kit file the sign-off uses, before any work: ToolError naming the first
    one missing (a missing netgen setup once failed only after both DRC passes)."""
    tools.need_magic()
    tools.need_klayout()
    tools.need_netgen()
    for g in kitxor.KIT_GDS:
        tools.need_file(g, "kit GDS for the XOR")


def run(cell):
    preflight()
    gds = gds_path(cell)
    if not gds.exists():
        raise tools.ToolError(f"{gds}: no GDS for {cell} (run make cells)")
    tools.need_file(gds_path(TAP), f"layout of the tap cell {TAP} (run make cells)")
    work = BUILD / "signoff" / cell
    work.mkdir(parents=True, exist_ok=True)
    from . import netlist
    try:
        text = netlist.render(cell)
    except (FileNotFoundError, KeyError) as e:
        raise tools.ToolError(str(e))
    sch = BUILD / "spice" / f"{cell}.spice"
    sch.parent.mkdir(parents=True, exist_ok=True)
    sch.write_text(text)
    ctx = contexts(cell, work)
    res = {"cell": cell}
    det = {}
    res["magic_drc"], det["magic_drc"] = tools.magic_drc(ctx, f"{cell}__taps", work)
    res["klayout_drc"], det["klayout_drc"] = tools.kit_drc(ctx, f"{cell}__taps", work)
    res["relaxed_drc"], det["relaxed_drc"] = tools.relaxed_drc(ctx, f"{cell}__abut", work)
    res["abut_magic_drc"], det["abut_magic_drc"] = tools.magic_drc(ctx, f"{cell}__abut", work)
    res["abut_klayout_drc"], det["abut_klayout_drc"] = tools.kit_drc(ctx, f"{cell}__abut", work)
    lay = tools.magic_extract(gds, cell, work, mode="lvs")
    ok, why = tools.netgen_lvs(lay, sch, cell, work)
    res["lvs"], det["lvs"] = (0 if ok else 1), why
    tools.magic_extract(gds, cell, BUILD / "ext" / cell, mode="rc")
    eq = kitxor.equal_kit_cells(gds, cell)
    res["kit_equal"], det["kit_equal"] = (1 if eq else 0), eq
    (work / "result.json").write_text(json.dumps({"result": res, "detail": det}, indent=1))
    with open(BUILD / "signoff" / f"{cell}.csv", "w", newline="") as f:
        wr = csv.DictWriter(f, COLUMNS)
        wr.writeheader()
        wr.writerow(res)
    bad = {k: v for k, v in res.items() if k != "cell" and v}
    if bad:
        print(f"signoff {cell}: FAILED " + ", ".join(f"{k}={v} {det[k]}" for k, v in bad.items()))
        return 1
    print(f"signoff {cell}: clean")
    return 0


def table(cells):
    rows = []
    for c in cells:
        p = BUILD / "signoff" / f"{c}.csv"
        if not p.exists():
            raise tools.ToolError(f"{p}: no sign-off row for {c}")
        rows += list(csv.DictReader(open(p)))
    (ROOT / "reports").mkdir(exist_ok=True)
    with open(ROOT / "reports" / "signoff.csv", "w", newline="") as f:
        wr = csv.DictWriter(f, COLUMNS)
        wr.writeheader()
        wr.writerows(rows)
    md = ["# Sign-off summary", "",
          "Regenerated by `make signoff`. Every value is a count of errors (lvs and kit_equal: "
          "0 clean, 1 failed).", "",
          "- `magic_drc`, `klayout_drc`: the cell between two `tap_1` cells; Magic `drc(full)` "
          "(error boxes) and the kit's `sky130A_mr.drc` with feol, beol, offgrid on (items).",
          "- `relaxed_drc`: our `tech/ug130_relaxed.drc` (values from `tech/template.toml`) on the "
          "abutment array.",
          "- `abut_*`: the abutment array: tap, cell, cell, mirrored cell, tap, and a second row "
          "flipped about the shared VPWR rail.",
          "- `lvs`: netgen, Magic `ext2spice lvs` netlist against the hand-written schematic in "
          "`cells/spice/`; fails on \"do not match\" and on property errors.",
          "- `kit_equal`: KLayout XOR of diff, poly, li1, met1 against every same-size cell of "
          "sky130_fd_sc_hd and sky130_fd_sc_hs in four orientations; 1 if any is equal.", "",
          "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for r in rows:
        md.append("| " + " | ".join(str(r[k]) for k in COLUMNS) + " |")
    (ROOT / "reports" / "signoff.md").write_text("\n".join(md) + "\n")
    bad = [r["cell"] for r in rows if any(r[k] != "0" for k in COLUMNS[1:])]
    if bad:
        print("signoff: not clean: " + " ".join(bad))
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "--table":
            return table(argv[1:])
        if len(argv) != 1:
            print("usage: python -m ug130.signoff CELL | --table CELL...", file=sys.stderr)
            return 2
        return run(argv[0])
    except (tools.ToolError, OSError) as e:
        print(f"signoff: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
