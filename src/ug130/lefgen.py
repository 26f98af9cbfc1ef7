"""LEF of a cell produced from its layout (GDS): SIZE from the areaid.sc boundary, signal pins
from li1 pin shapes (67/16) named by their labels (67/5), power pins from met1 pin shapes,
VPB on nwell and VNB on pwell as the kit's hd LEF declares them, OBS = all other li1/met1 metal."""
import sys

import klayout.db as db

from .template import LAYERS, T

POWER = {"VPWR": "POWER", "VGND": "GROUND"}


def _layout(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def boundary(gds, cell):
    ly = _layout(gds)
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    b = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["areaid.sc"]))).bbox()
    return (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)


def pins(ly, c, layer):
    """{name: Region} of pin-purpose shapes touching a label of that name."""
    pin = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[layer + ".pin"])))
    out = {}
    for s in c.shapes(ly.layer(*LAYERS[layer + ".label"])).each():
        if not s.is_text():
            continue
        t = s.text
        hit = pin.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
        out.setdefault(t.string, db.Region())
        out[t.string] += hit
    return out


def _rects(region, dbu):
    return [f"        RECT {b.left*dbu:.3f} {b.bottom*dbu:.3f} {b.right*dbu:.3f} {b.top*dbu:.3f} ;"
            for b in (p.bbox() for p in region.merged().decompose_trapezoids_to_region().each())]


def macro(gds, cell):
    ly = _layout(gds)
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    dbu = ly.dbu
    x0, y0, x1, y1 = boundary(gds, cell)
    lines = [f"MACRO {cell}", f"  CLASS {_class(cell)} ;",
             "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell} ;",
             f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", "  SYMMETRY X Y ;",
             f"  SITE {T['library']['site']} ;"]
    sig = pins(ly, c, "li1")
    bias = pins(ly, c, "met2")
    pwr = pins(ly, c, "met1")
    covered = {"li1": db.Region(), "met1": db.Region()}
    for name in sorted(sig):
        # the pin is all li1 metal of the net that carries the pin shape
        metal = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li1"]))).merged().interacting(sig[name])
        lines += [f"  PIN {name}", "    DIRECTION " + ("OUTPUT" if name in ("Y", "X", "X_N", "HI", "LO")
                                                   else "INPUT") + " ;",
                  "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"] + _rects(metal, dbu) + \
                 ["    END", f"  END {name}"]
        covered["li1"] += metal
    covered["met2"] = db.Region()
    for name in sorted(bias):     # bias straps (VBN, VBP, VREF): met2 pins across the cell
        metal = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["met2"]))).merged().interacting(bias[name])
        lines += [f"  PIN {name}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT",
                  "      LAYER met2 ;"] + _rects(metal, dbu) + ["    END", f"  END {name}"]
        covered["met2"] += metal
    for name in sorted(pwr):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {POWER[name]} ;", "    PORT",
                  "      LAYER met1 ;"] + _rects(pwr[name], dbu) + ["    END", f"  END {name}"]
        covered["met1"] += db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["met1"]))).interacting(pwr[name])
    # body pins as the kit's LEF declares them: VPB on nwell, VNB on pwell (pin shapes of the layout)
    for name, layer in (("VPB", "nwell"), ("VNB", "pwell")):
        if not _has_body(ly, c, name):
            continue
        reg = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[layer + ".pin"])))
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {'POWER' if name == 'VPB' else 'GROUND'} ;",
                  "    PORT", f"      LAYER {layer} ;"] + _rects(reg, dbu) + ["    END", f"  END {name}"]
    obs = []
    for layer in ("li1", "met1", "met2"):
        rest = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[layer]))) - covered[layer]
        if not rest.is_empty():
            obs += [f"      LAYER {layer} ;"] + ["  " + r for r in _rects(rest, dbu)]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def _class(cell):
    fn = cell.split("__", 1)[-1]
    for key, cls in (("tap_", "CORE WELLTAP"), ("fill_", "CORE SPACER"), ("decap_", "CORE SPACER"),
                     ("tiehi_", "CORE TIEHIGH"), ("tielo_", "CORE TIELOW")):
        if key in fn:
            return cls
    return "CORE"


def _has_body(ly, c, name):
    for layer in ("nwell.label", "pwell.label"):
        for s in c.shapes(ly.layer(*LAYERS[layer])).each():
            if s.is_text() and s.text.string == name:
                return True
    return False


def tech_lef():
    cw, h = T["cell"]["site_width"], T["cell"]["height"]
    return (f"VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
            f"SITE {T['library']['site']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {cw:.3f} BY {h:.3f} ;\n"
            f"END {T['library']['site']}\n\nEND LIBRARY\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or (argv[0] == "--tech" and len(argv) != 2):
        print("usage: python -m ug130.lefgen OUT.lef CELL.gds... | --tech OUT.lef", file=sys.stderr)
        return 2
    from .tools import ToolError, need_file
    try:
        if argv[:1] == ["--tech"]:
            open(argv[1], "w").write(tech_lef())
            return 0
        out, gdss = argv[0], argv[1:]
        body = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
        for g in gdss:
            from pathlib import Path
            need_file(g, "cell layout")
            body.append(macro(g, Path(g).stem))
        body.append("END LIBRARY")
        open(out, "w").write("\n".join(body) + "\n")
    except (ToolError, OSError, ValueError, RuntimeError) as e:    # klayout: RuntimeError
        print(f"ug130.lefgen: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
