"""Abutment with other cells of the library (the neighbour part of check 1).

Strategy (exact for side-by-side abutment, not a sample): a spacing violation across a vertical cell
edge can only involve shapes within the rule distance d of that edge on both sides. So every cell edge
is reduced to an *edge profile*: for each boundary layer (diff/tap, poly, li1, met1, met2, nsdm, psdm,
npc, nwell) the shapes within that layer's d of the edge, plus the met1/li1 of each power rail there.
Layers do not interact in a spacing rule, so profiles are kept per layer. They are normalised to
"edge at x=0, cell at x<0" (a left edge is mirrored), so the right edge of a cell and the left edge of
a mirrored cell are the same kind of thing. The library's distinct profiles per layer are found once
(before the per-cell workers fork); each gets a representative cell (tap cells first, then fill/decap
cells, then alphabetical). Each cell's two edges are then placed against the mirror of every distinct
profile of the same layer and cell height, all at once (the pairs stacked in y at a pitch far beyond
any rule, one KLayout space check per cell, edge and layer): this covers cell|neighbour and
neighbour|cell, each neighbour as drawn and mirrored, for every neighbour in the library.
Findings name both cells (the representative, and how many library cells share that edge profile).
Rails: where both edges carry the same power rail on met1 drawn up to the edge, the two must overlap by at least m1 width;
li1/met1 touching across the edge is a short unless both sides are the same rail.

On nwell/nsdm/psdm the pair is also width-checked (layers.WIDTH): a sliver or notch the pair makes.
Different cells in a flipped row (above/below, every site offset) are flipped.py; the cell's own
flipped-row case is in abutment.py."""
from __future__ import annotations

import re

import klayout.db as db

from ..layers import SPACING, WIDTH

CHECK = "abutment"
BIG = 10 ** 7
RAIL_LAYERS = ("li1", "met1")
FILL_RX = re.compile(r"(^|_)fill_?\d*$|decap|fill")


def _rails(g, macro):
    """{rail name: {layer: Region}} of power/ground nets (LEF pin shapes, else labels) on met1/li1"""
    out = {}
    pins = []
    if macro is not None:
        for p in macro.pins.values():
            if p.use in ("POWER", "GROUND"):
                r = db.Region()
                for (L, kind, c) in p.shapes:
                    if L == "met1" and kind == "rect":
                        r.insert(db.Box(*(int(round(v / g.dbu)) for v in c)))
                if not r.is_empty():
                    pins.append((p.name, r))
    if not pins:       # no LEF: labels of the usual supply names on met1
        for text, metal, x, y in g.labels:
            if metal == "met1" and re.match(r"^(VPWR|VGND|VDD|VSS|VPB|VNB)$", text):
                pins.append((text, db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))))
    for name, pr in pins:
        m1 = g.r("met1").interacting(pr)
        li = g.r("li1").interacting(g.r("mcon") & m1)
        d = out.setdefault(name, {"met1": db.Region(), "li1": db.Region()})
        d["met1"] += m1
        d["li1"] += li
    return out


def _strip(r: db.Region, b: db.Box, side: str, d: int) -> db.Region:
    """shapes of r within d of the cell's left/right edge, including any part drawn beyond the edge,
    normalised: edge at x=0, cell at x<0"""
    if side == "right":
        c = r & db.Region(db.Box(b.right - d, -BIG, BIG, BIG))
        return c.transformed(db.Trans(db.Vector(-b.right, -b.bottom)))
    c = r & db.Region(db.Box(-BIG, -BIG, b.left + d, BIG))
    return c.transformed(db.Trans(db.Trans.M90, db.Vector(b.left, -b.bottom)))   # x -> left - x


def _sig(r: db.Region):
    return tuple(sorted(str(p) for p in r.merged().each()))


class Strip:
    """one layer of one cell edge, normalised (edge at x=0, cell at x<0); rails: {name: Region}"""

    def __init__(self, H, region, rails):
        self.H = H
        self.region = region
        self.rails = rails
        self.cells = []               # (cell, side)
        # rails drawn up to the edge are meant to join by abutment (others, e.g. an inset KAPWR, by routing)
        self.abut_rails = {n for n, r in rails.items() if r.bbox().right >= 0}
        self.key = (H, _sig(region), tuple((n, _sig(r)) for n, r in sorted(rails.items())))

    @property
    def rep(self):
        return self.cells[0]


def cell_strips(g, macro):
    """{layer: (left Strip, right Strip)} of one cell, or None without a boundary"""
    b = g.boundary
    if b is None:
        return None
    rails = _rails(g, macro)
    out = {}
    for L, (_, val) in SPACING.items():
        d = g.u(val)
        pair = []
        for side in ("left", "right"):
            s = _strip(g.r(L), b, side, d)
            rs = {}
            if L in RAIL_LAYERS:
                for n, v in rails.items():
                    x = _strip(v[L], b, side, d)
                    if not x.is_empty():
                        rs[n] = x
            pair.append(Strip(b.height(), s, rs))
        out[L] = tuple(pair)
    return out


MIR = db.Trans(db.Trans.M90, db.Vector(0, 0))


class _Stack:
    """the mirrored distinct strips of one layer and height, stacked in y"""

    def __init__(self, strips, pitch, d, dbu):
        self.strips = strips
        self.pitch = pitch
        self.dbu = dbu
        self.region = db.Region()
        self.rails = {}
        for i, q in enumerate(strips):
            t = db.Trans(db.Vector(0, i * pitch)) * MIR
            self.region.insert(q.region.transformed(t))
            for n, r in q.rails.items():
                self.rails.setdefault(n, db.Region()).insert(r.transformed(t))
        self.region.merge()
        self.sized = self.region.sized(1)
        self.rails_sized = {n: r.sized(1) for n, r in self.rails.items()}
        self.self_v = self.region.space_check(d, False, db.Metrics.Euclidian).polygons(1)

    def tile(self, r: db.Region) -> db.Region:
        """r repeated at every strip's place in the stack (one array instance, flattened)"""
        ly = db.Layout()
        ly.dbu = self.dbu
        top, c = ly.create_cell("top"), ly.create_cell("c")
        li = ly.layer()
        c.shapes(li).insert(r)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(), db.Vector(0, self.pitch), db.Vector(1, 0),
                                    len(self.strips), 1))
        out = db.Region()
        out.insert(top.begin_shapes_rec(li))     # copies the flat shapes while ly is alive
        return out

    def index(self, y):
        return int(y // self.pitch) if y >= 0 else -1


class NeighbourSet:
    """the library's distinct edge strips per layer, each with its representative cell"""

    def __init__(self, layout, lef, names, tap_cells):
        from ..layout import CellGeom
        self.dbu = layout.dbu
        by_key = {}
        self.of_cell = {}             # cell -> {layer: (left Strip, right Strip)}
        tap_cells = set(tap_cells)
        order = sorted(names, key=lambda n: (0 if n in tap_cells else 1 if FILL_RX.search(n) else 2, n))
        for n in order:
            if not layout.has_cell(n):
                continue
            g = CellGeom(layout, layout.cell(n))
            st = cell_strips(g, lef.macros.get(n) if lef else None)
            if st is None:
                continue
            mine = {}
            for L, pair in st.items():
                lr = []
                for side, s in zip(("left", "right"), pair):
                    q = by_key.setdefault((L,) + s.key, s)
                    q.cells.append((n, side))
                    lr.append(q)
                mine[L] = tuple(lr)
            self.of_cell[n] = mine
        self.stacks = {}              # (layer, H) -> _Stack of the non-empty distinct strips
        groups = {}
        for k, s in by_key.items():
            if not s.region.is_empty():
                groups.setdefault((k[0], s.H), []).append(s)
        for (L, H), strips in groups.items():
            d = int(round(SPACING[L][1] / self.dbu))
            ext = max(s.region.bbox().height() for s in strips)
            self.stacks[(L, H)] = _Stack(strips, 2 * ext + 4 * d + H, d, self.dbu)
        self.n_profiles = {k: len(v.strips) for k, v in self.stacks.items()}
        self.memo = {}


def _edge_findings(P: Strip, L: str, st: _Stack, dbu):
    """(strip index, rule, layer, box in P's frame, message) of P against every strip of the stack"""
    rule, val = SPACING[L]
    d = int(round(val / dbu))
    res = []
    A = st.tile(P.region)
    va = st.tile(P.region.merged().space_check(d, False, db.Metrics.Euclidian).polygons(1))
    v = (A + st.region).merged().space_check(d, False, db.Metrics.Euclidian).polygons(1)
    v = (v - (va + st.self_v)).merged()
    for p in v.each():
        bb = p.bbox()
        if bb.left <= 0 <= bb.right:            # spans the shared edge: a cross-boundary violation
            i = st.index(bb.center().y + st.pitch // 2 - P.H // 2)
            res.append((i, f"abutment.neighbour.space:{rule}", L, bb.moved(0, -i * st.pitch),
                        f"{L} spacing below {rule} {val} um across the shared edge"))
    if L in WIDTH:
        # slivers: the pair makes a piece of a row layer narrower than its width rule that neither
        # cell has alone (markers on the strips' clip line at x = -d are not layout edges)
        wr, wv = WIDTH[L]
        w = int(round(wv / dbu))
        vw = (A + st.region).merged().width_check(w, False, db.Metrics.Euclidian).polygons(1)
        vw -= st.tile(P.region.merged().width_check(w, False, db.Metrics.Euclidian).polygons(1))
        vw -= st.region.width_check(w, False, db.Metrics.Euclidian).polygons(1)
        for p in vw.merged().each():
            bb = p.bbox()
            if bb.left <= -d + 1 or bb.right >= d - 1 or not bb.left <= 0 <= bb.right:
                continue
            i = st.index(bb.center().y + st.pitch // 2 - P.H // 2)
            res.append((i, f"abutment.neighbour.width:{wr}", L, bb.moved(0, -i * st.pitch),
                        f"{L} narrower than {wr} {wv} um across the shared edge (a sliver or notch)"))
    if L not in RAIL_LAYERS:
        return res
    minw = int(round(SPACING["met1"][1] / dbu))
    # shorts: metal touching across the edge that is not the same rail on both sides
    x = st.tile(P.region.sized(1)) & st.sized
    for n, r in P.rails.items():
        if n in st.rails:
            x -= st.tile(r.sized(1)) & st.rails_sized[n]
    for p in x.merged().each():
        bb = p.bbox()
        i = st.index(bb.center().y + st.pitch // 2 - P.H // 2)
        res.append((i, "abutment.neighbour.short", L, bb.moved(0, -i * st.pitch),
                    f"{L} touches the neighbour's {L} across the shared edge and they are not the same rail"))
    # rails join where both edges carry the same rail on met1
    if L == "met1":
        for n, r in P.rails.items():
            if n not in P.abut_rails or n not in st.rails:
                continue
            j = (st.tile(r.sized(1)) & st.rails_sized[n]).merged()
            span = {}
            for p in j.each():
                bb = p.bbox()
                i = st.index(bb.center().y + st.pitch // 2 - P.H // 2)
                span[i] = max(span.get(i, 0), bb.height())
            for i, q in enumerate(st.strips):
                if n in q.abut_rails and span.get(i, 0) < minw:
                    res.append((i, "abutment.neighbour.rail_join", "met1", r.bbox(),
                                f"{n} met1 rail does not join the neighbour's {n} (shared span "
                                f"{span.get(i, 0)*dbu:.3f} um, need {minw*dbu:.3f} um)"))
    return res


def run(ctx):
    lib = ctx.library
    ns = getattr(lib, "neighbours", None)
    g = ctx.g
    if ns is None or g.name not in ns.of_cell or g.boundary is None:
        return []
    b = g.boundary
    out, seen = [], set()
    for L, (left, right) in ns.of_cell[g.name].items():
        for side, P in (("right", right), ("left", left)):
            st = ns.stacks.get((L, P.H))
            if st is None or P.region.is_empty():
                continue
            k = (L, id(P))
            if k not in ns.memo:         # cells sharing this edge strip get the same answer
                ns.memo[k] = _edge_findings(P, L, st, g.dbu)
            for i, rule, lay, bb, msg in ns.memo[k]:
                if not 0 <= i < len(st.strips):
                    continue
                Q = st.strips[i]
                qn, qside = Q.rep
                if qn == g.name:
                    continue        # the cell's own edge: abutment.py's self cases
                if side == "right":
                    bx = bb.transformed(db.Trans(db.Vector(b.right, b.bottom)))
                    where = f"{g.name} | {qn}" + (" (mirrored)" if qside == "right" else "")
                else:
                    bx = bb.transformed(db.Trans(db.Trans.M90, db.Vector(b.left, b.bottom)))
                    where = f"{qn}" + (" (mirrored)" if qside == "left" else "") + f" | {g.name}"
                key = (rule, lay, side, qn)
                if key in seen:
                    continue        # one finding per rule, edge and neighbour
                seen.add(key)
                others = len({c for c, _ in Q.cells} - {qn})
                share = f"; {others} other cell(s) share this {L} edge profile" if others else ""
                out.append(ctx.f(CHECK, rule, lay, bx, "hard",
                                 f"{where}: {msg} (neighbour {qn}, its {qside} edge{share})"))
    return out
