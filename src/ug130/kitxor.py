"""KLayout XOR of diff, poly, li1 and met1 of one of our cells against every cell of
sky130_fd_sc_hd and sky130_fd_sc_hs of the same size, in four orientations."""
import os
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .template import LAYERS
from .tools import PDK, PDK_ROOT, need_file

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_GDS = [PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
           FLOW_HOME / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"]
XOR_LAYERS = ["diff", "poly", "li1", "met1"]
ORIENTS = [db.Trans.R0, db.Trans.M0, db.Trans.M90, db.Trans.R180]


def _boundary(ly, c):
    for key in ("areaid.sc", "prBoundary"):
        b = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[key]))).bbox()
        if not b.empty():
            return b
    return c.bbox()


def _shapes(ly, c):
    """Layer regions of c, moved so the boundary's lower-left is the origin (in nm)."""
    b = _boundary(ly, c)
    t = db.ICplxTrans(ly.dbu / 0.001, 0, False, -b.left * ly.dbu / 0.001, -b.bottom * ly.dbu / 0.001)
    regs = {k: db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[k]))).transformed(t).merged()
            for k in XOR_LAYERS}
    return (round(b.width() * ly.dbu / 0.001), round(b.height() * ly.dbu / 0.001)), regs


@lru_cache(maxsize=None)
def kit_index():
    """{(w_nm, h_nm): [(cell name, regions)]} for every kit cell.  ToolError if a kit GDS is missing."""
    idx = {}
    for g in KIT_GDS:
        need_file(g, "kit GDS for the XOR")
        ly = db.Layout()
        ly.read(str(g))
        for c in ly.each_cell():
            if c.name.startswith(("sky130_fd_sc_hd__", "sky130_fd_sc_hs__")):
                size, regs = _shapes(ly, c)
                idx.setdefault(size, []).append((c.name, regs))
    return idx


def equal_kit_cells(gds, cell):
    """Names of kit cells whose diff/poly/li1/met1 equal ours in some orientation."""
    ly = db.Layout()
    ly.read(str(gds))
    size, ours = _shapes(ly, ly.cell(cell))
    w, h = size
    hits = []
    for name, theirs in kit_index().get(size, []):
        for o in ORIENTS:
            # orientation about the cell centre, then back into the first quadrant
            tr = db.Trans(o, 0, 0)
            moved = {k: r.transformed(tr) for k, r in ours.items()}
            bb = db.Region(db.Box(0, 0, w, h)).transformed(tr).bbox()
            moved = {k: r.moved(-bb.left, -bb.bottom) for k, r in moved.items()}
            if all((moved[k] ^ theirs[k]).is_empty() for k in XOR_LAYERS):
                hits.append(f"{name}:{o}")
                break
    return hits
