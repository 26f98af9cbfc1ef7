"""One module per check. Each exposes run(ctx) -> list[Finding]."""
from __future__ import annotations

import klayout.db as db

from ..findings import Finding
from ..layout import connectivity, um


class Ctx:
    """Everything a check may look at for one cell."""

    def __init__(self, geom, macro, tech, lib=None, library=None):
        self.g = geom
        self.m = macro          # lef.Macro (may be None if the cell is not in the LEF)
        self.tech = tech
        self.lib = lib          # Liberty cell group or None
        self.library = library  # LibraryCtx: tap cells etc.
        self._net = None

    @property
    def net(self):
        if self._net is None:
            self._net = connectivity(self.g)
        return self._net

    def f(self, check, rule, layer, pt, severity, message):
        """pt: db.Point / db.Box (dbu) or (x, y) um or None."""
        x = y = None
        if isinstance(pt, db.Box):
            pt = pt.center()
        if isinstance(pt, (db.Point, db.DPoint)):
            x, y = um(pt.x, self.g.dbu), um(pt.y, self.g.dbu)
        elif pt is not None:
            x, y = round(pt[0], 4), round(pt[1], 4)
        return Finding(self.g.name, check, rule, layer, x, y, severity, message)


def lef_region(shapes, layer, dbu, only=None) -> db.Region:
    """Region (dbu) of LEF shapes [(layer, kind, coords)] on one layer."""
    r = db.Region()
    for (L, kind, c) in shapes:
        if L != layer:
            continue
        if kind == "rect":
            r.insert(db.Box(*(int(round(v / dbu)) for v in c)))
        else:
            r.insert(db.Polygon([db.Point(int(round(x / dbu)), int(round(y / dbu))) for x, y in c]))
    return r


def edge_pair_points(ep_collection, limit=None):
    """representative point (bbox centre) of each edge pair"""
    out = []
    for ep in ep_collection.each():
        out.append(ep.bbox().center())
        if limit and len(out) >= limit:
            break
    return out
