"""Abutment with other cells in a flipped row (the row above, MX-flipped, sharing the top rail; the row
below, sharing the bottom rail). Evaluated on the abutted shapes with the spacing rules of
layers.SPACING (the ones neighbours.py uses), plus the row-layer width rules (layers.WIDTH) for
slivers, plus li1/met1 shorts.

Neighbour set (stated, and why it is enough): a spacing violation across the shared horizontal edge
needs a shape of this cell at distance a < d from the edge and a shape of the neighbour at b < d, with
a + b < d, so one of the two lies closer than d/2 to the edge. Per layer and edge, each cell's strip
(shapes within d of the edge, clipped to |y| <= d) is split into
  * bands: polygons that cross the edge over the cell's whole width (rails, wells, implants);
    a band of any cell meets the band of the facing cell and merges;
  * features: every other polygon of the strip.
A cell is "close" on a layer/edge when a feature comes nearer than d/2 to the edge. The neighbours a
cell is checked against are
  1. every close cell of the library (same height), as drawn and x-mirrored (orientations FS and S),
     repeated along the flipped row with its own width as period, at every site offset (so every
     x alignment of cell and neighbour on the site grid is placed);
  2. every distinct band profile of the library on that layer/edge (an x-invariant band);
  3. for a close cell itself: every distinct strip of the library (1.'s placements).
Every pair of cells with a cross-edge violation is therefore reported on at least one of its two
cells, naming the other: on both when the close member is this cell (3.), else on the cell that is
checked against the close one (1.) or against the other's band (2.). What is not modelled: a third cell of the flipped row
bridging the pair (a neighbour row is a row of copies of one cell), and neighbours of other heights.
Rails: the met1/li1 bands of both rows merge by construction of the bands; a rail that does not
span the cell is a feature and is caught by the spacing/short checks. The cell's own flipped-row
copy (aligned) is abutment.py's self case."""
from __future__ import annotations

import klayout.db as db

from ..layers import SPACING, WIDTH

CHECK = "abutment"
BIG = 10 ** 7
SHORT_LAYERS = ("li1", "met1")
EDGES = ("top", "bottom")


def _norm(r: db.Region, b: db.Box, edge: str, d: int) -> db.Region:
    """shapes of r within d of the cell's top/bottom edge, normalised: edge at y=0, cell at y<0,
    cell's left edge at x=0; clipped to |y| <= d"""
    if edge == "top":
        t = db.Trans(db.Vector(-b.left, -b.top))
    else:
        t = db.Trans(db.Trans.M0, db.Vector(-b.left, b.bottom))
    return (r.transformed(t) & db.Region(db.Box(-BIG, -d, BIG, d))).merged()


def _sig(r: db.Region):
    return tuple(sorted(str(p) for p in r.each()))


class EdgeStrip:
    def __init__(self, region: db.Region, W: int, H: int, d: int):
        self.W, self.H = W, H
        self.region = region
        line = db.Region(db.Box(0, -1, W, 1))
        cross = region.interacting(line)     # polygons touching the edge line
        band = db.Region()
        for p in cross.each():
            pr = db.Region(p)
            if (line - pr.sized(1)).is_empty():
                band.insert(p)
        self.band = band
        self.feat = region - band
        self.close = not self.feat.interacting(db.Region(db.Box(-BIG, -(d // 2) + 1, BIG, BIG))).is_empty()
        ivs = sorted((p.bbox().bottom, p.bbox().top) for p in band.each())
        self.band_key = tuple(ivs)
        self.key = (H, W, _sig(region))
        self.cells = []


def cell_edge_strips(g):
    b = g.boundary
    if b is None:
        return None
    out = {}
    for L, (_, val) in SPACING.items():
        d = g.u(val)
        for e in EDGES:
            r = _norm(g.r(L), b, e, d)
            if not r.is_empty():
                out[(L, e)] = EdgeStrip(r, b.width(), b.height(), d)
    return out


class FlipSet:
    """library-wide: per (layer, edge, height) the distinct strips, the close ones, the band profiles"""

    def __init__(self, layout, names, site_w_um, tap_cells=()):
        from ..layout import CellGeom
        self.dbu = layout.dbu
        self.site = max(1, int(round(site_w_um / self.dbu))) if site_w_um else None
        self.of_cell = {}
        distinct = {}                   # (L, e, key) -> EdgeStrip
        widths = []
        for n in sorted(names, key=lambda n: (0 if n in set(tap_cells) else 1, n)):
            if not layout.has_cell(n):
                continue
            g = CellGeom(layout, layout.cell(n))
            st = cell_edge_strips(g)
            if st is None:
                continue
            widths.append(g.boundary.width())
            mine = {}
            for (L, e), s in st.items():
                q = distinct.setdefault((L, e) + s.key, s)
                q.cells.append(n)
                mine[(L, e)] = q
            self.of_cell[n] = mine
        if self.site is None:
            self.site = min(widths) if widths else 1
        self.all = {}                   # (L, e, H) -> [EdgeStrip]
        self.close = {}
        self.bands = {}                 # (L, e, H) -> {band_key: rep cell}
        for k, s in distinct.items():
            grp = (k[0], k[1], s.H)
            self.all.setdefault(grp, []).append(s)
            if s.close:
                self.close.setdefault(grp, []).append(s)
            if s.band_key:
                self.bands.setdefault(grp, {}).setdefault(s.band_key, s)
        self.memo = {}


def _row(q: EdgeStrip, mirror: bool, phase: int, x0: int, x1: int) -> db.Region:
    """neighbour q's strip flipped about the shared edge (y -> -y), x-mirrored if asked, repeated with
    period q.W starting at x = phase, covering [x0, x1]"""
    base = q.region.transformed(db.Trans(db.Trans.M0, db.Vector(0, 0)))
    if mirror:
        base = base.transformed(db.Trans(db.Trans.M90, db.Vector(q.W, 0)))
    out = db.Region()
    k0 = (x0 - phase) // q.W - 1
    x = phase + k0 * q.W
    while x <= x1:
        out.insert(base.moved(x, 0))
        x += q.W
    return out.merged()


def _check(P: EdgeStrip, L: str, rows, dbu):
    """rows: [(label, Region)] in the shared-edge frame; returns [(row index, rule, box, message)]"""
    rule, val = SPACING[L]
    d = int(round(val / dbu))
    wr = WIDTH.get(L)
    w = int(round(wr[1] / dbu)) if wr else 0
    ext = 2 * d + 4 * max(d, w) + 1000
    pitch = 2 * ext
    A = db.Region()
    R = db.Region()
    for i, (_, r) in enumerate(rows):
        A.insert(P.region.moved(0, i * pitch))
        R.insert(r.moved(0, i * pitch))
    A.merge()
    R.merge()
    both = (A + R).merged()
    res = []

    def idx(bb):
        return int((bb.center().y + pitch // 2) // pitch)

    v = both.space_check(d, False, db.Metrics.Euclidian).polygons(1)
    v -= A.space_check(d, False, db.Metrics.Euclidian).polygons(1)
    v -= R.space_check(d, False, db.Metrics.Euclidian).polygons(1)
    for p in v.merged().each():
        bb = p.bbox()
        i = idx(bb)
        res.append((i, f"abutment.flip.space:{rule}", bb.moved(0, -i * pitch),
                    f"{L} spacing below {rule} {val} um across the shared rail"))
    if wr:
        v = both.width_check(w, False, db.Metrics.Euclidian).polygons(1)
        v -= A.width_check(w, False, db.Metrics.Euclidian).polygons(1)
        v -= R.width_check(w, False, db.Metrics.Euclidian).polygons(1)
        # the clip lines at |y| = d are not edges of the layout
        for p in v.merged().each():
            bb = p.bbox()
            i = idx(bb)
            yb = bb.moved(0, -i * pitch)
            if yb.bottom <= -d + 1 or yb.top >= d - 1:
                continue
            res.append((i, f"abutment.flip.width:{wr[0]}", yb,
                        f"{L} narrower than {wr[0]} {wr[1]} um where the two rows meet (a sliver or notch)"))
    if L in SHORT_LAYERS:
        Af = db.Region()
        for i, _ in enumerate(rows):
            Af.insert(P.feat.moved(0, i * pitch))
        x = (Af.sized(1) & R) + (A.sized(1) & _row_feats(rows, pitch))
        for p in x.merged().each():
            bb = p.bbox()
            i = idx(bb)
            res.append((i, "abutment.flip.short", bb.moved(0, -i * pitch),
                        f"{L} touches the facing row's {L} and it is not a rail band of both"))
    return res


def _row_feats(rows, pitch):
    out = db.Region()
    for i, (lab, r) in enumerate(rows):
        f = getattr(lab, "feat_region", None)
        if f is not None:
            out.insert(f.moved(0, i * pitch))
    return out


class _Lab:
    def __init__(self, name, how, feat_region=None):
        self.name, self.how, self.feat_region = name, how, feat_region


def run(ctx):
    ns = getattr(ctx.library, "flipset", None)
    g = ctx.g
    if ns is None or g.name not in ns.of_cell or g.boundary is None:
        return []
    b = g.boundary
    out, seen = [], set()
    for (L, e), P in ns.of_cell[g.name].items():
        grp = (L, e, P.H)
        mk = (L, e, id(P))
        if mk not in ns.memo:
            d = int(round(SPACING[L][1] / g.dbu))
            x0, x1 = -2 * d - 1, P.W + 2 * d + 1
            cands = ns.all.get(grp, []) if P.close else ns.close.get(grp, [])
            rows = []
            for q in cands:
                mirrors = (False,) if _sig(q.region.transformed(db.Trans(db.Trans.M90, db.Vector(q.W, 0))).merged()) \
                    == _sig(q.region) else (False, True)
                for m in mirrors:
                    for k in range(0, max(1, q.W // ns.site) + (1 if q.W % ns.site else 0)):
                        ph = k * ns.site
                        if q is P and not m and ph == 0:
                            continue        # the cell's own aligned flipped copy: abutment.py's self case
                        r = _row(q, m, ph, x0, x1)
                        fr = _row_feat(q, m, ph, x0, x1) if L in SHORT_LAYERS else None
                        rows.append((_Lab(q.cells[0], f"{'S' if m else 'FS'}, origin at x={ph*g.dbu:.3f}", fr), r))
            for bk, q in ns.bands.get(grp, {}).items():
                band = db.Region()
                for lo, hi in bk:
                    band.insert(db.Box(x0 - d, -hi, x1 + d, -lo))
                rows.append((_Lab(q.cells[0], "band profile"), band))
            ns.memo[mk] = (rows, _check(P, L, rows, g.dbu) if rows else [])
        rows, res = ns.memo[mk]
        for i, rule, bb, msg in res:
            if not 0 <= i < len(rows):
                continue
            lab = rows[i][0]
            key = (rule, e, lab.name)
            if key in seen:
                continue
            seen.add(key)
            if e == "top":
                bx = bb.transformed(db.Trans(db.Vector(b.left, b.top)))
                where = f"{g.name} with {lab.name} in the flipped row above ({lab.how})"
            else:
                bx = bb.transformed(db.Trans(db.Trans.M0, db.Vector(b.left, b.bottom)))
                where = f"{g.name} with {lab.name} in the flipped row below ({lab.how})"
            out.append(ctx.f(CHECK, rule, L, bx, "hard", f"{where}: {msg}"))
    return out


def _row_feat(q, mirror, phase, x0, x1):
    tmp = EdgeStrip.__new__(EdgeStrip)
    tmp.region, tmp.W = q.feat, q.W
    return _row(tmp, mirror, phase, x0, x1)
