"""Wells and implants: nwell, nsdm and psdm continuous across a row of abutted cells (the layer's
profile on the left cell edge equals that on the right edge, and equals the template numbers when the
technology gives them, else the library's most common profile); per neighbour pair, each cell edge
against every distinct edge of the library (wells.pair_gap: nwell must meet nwell, an implant must meet
implant across the shared edge; slivers/notches the pair makes are neighbours.py's width and spacing
checks); every diffusion within tap reach of a tap cell placed at the library's tap spacing (single
row model)."""
from __future__ import annotations

import re
from collections import Counter

import klayout.db as db

from . import Ctx

CHECK = "wells"
ROW_LAYERS = ["nwell", "nsdm", "psdm"]


def edge_profile(r: db.Region, x: int, H: int):
    """y-intervals (dbu) where region r covers the vertical line at x, just inside the cell"""
    probe = db.Region(db.Box(x - 1, -2 * H, x + 1, 3 * H))
    cov = (r & probe).merged()
    return tuple(sorted((p.bbox().bottom, p.bbox().top) for p in cov.each()))


class LibraryCtx:
    """library-wide facts: tap cells and the common edge profiles"""

    def __init__(self, layout, lef, tech, gds_cells):
        from ..layout import CellGeom
        self.tech = tech
        self.tap_cells = []
        self.profiles = {}
        self.tap = None
        if layout is None:
            return
        rx = re.compile(tech.tap_pattern)
        names = sorted((lef.macros if lef else gds_cells))
        self.tap_cells = [n for n in names if rx.search(n) and layout.has_cell(n)]
        cands = []
        for n in self.tap_cells:
            g = CellGeom(layout, layout.cell(n))
            if g.boundary is None:
                continue
            nt = g.raw["tap"] & g.raw["nsdm"]
            pt = g.raw["tap"] & g.raw["psdm"]
            if not nt.is_empty() and not pt.is_empty():
                cands.append((g.boundary.width(), n, nt.merged(), pt.merged()))
        if cands:
            cands.sort(key=lambda c: (c[0], c[1]))
            self.tap = cands[0]
        # every distinct cell edge of the library: (H, nwell, nsdm, psdm profiles) -> cells with it
        # (the pair continuity check places each cell edge against each of them)
        self.edges = {}
        for n in names:
            if not layout.has_cell(n):
                continue
            g = CellGeom(layout, layout.cell(n))
            b = g.boundary
            if b is None:
                continue
            for side, x in (("left", b.left), ("right", b.right)):
                key = (b.height(),) + tuple(_norm_profile(edge_profile(g.r(L), x, b.height()), b.bottom)
                                            for L in ROW_LAYERS)
                self.edges.setdefault(key, []).append((n, side))
        # common edge profiles over the library (used when the template gives no numbers)
        cnt = {L: Counter() for L in ROW_LAYERS}
        for n in names[:: max(1, len(names) // 80)]:
            if not layout.has_cell(n):
                continue
            g = CellGeom(layout, layout.cell(n))
            if g.boundary is None:
                continue
            for L in ROW_LAYERS:
                p = edge_profile(g.r(L), 0, g.boundary.height())
                if p:
                    cnt[L][(g.boundary.height(), p)] += 1
        for L in ROW_LAYERS:
            if cnt[L]:
                self.profiles[L] = cnt[L].most_common(1)[0][0]


def _norm_profile(p, y0):
    return tuple((a - y0, b - y0) for a, b in p)


def _uncovered(p, q):
    """intervals of p that share no length with any interval of q"""
    return [(a, b) for a, b in p if not any(min(b, d) - max(a, c) > 0 for c, d in q)]


def _pair_continuity(ctx: Ctx):
    """this cell's left and right edges against every distinct edge of the library (as drawn or
    mirrored, any neighbour of the same height): nwell must continue across the boundary (an nwell
    interval on either side that meets no nwell on the other is a gap); an nsdm or psdm interval on
    either side must meet implant (nsdm or psdm: a butted implant change is legal) on the other."""
    g, out, lib = ctx.g, [], ctx.library
    b = g.boundary
    edges = getattr(lib, "edges", None)
    if not edges:
        return out
    H = b.height()
    fmt = lambda p: ",".join(f"{a*g.dbu:.3f}..{c*g.dbu:.3f}" for a, c in p) or "none"
    seen = set()
    for side, x in (("left", b.left), ("right", b.right)):
        mine = {L: _norm_profile(edge_profile(g.r(L), x, H), b.bottom) for L in ROW_LAYERS}
        for key, cells in edges.items():
            if key[0] != H:
                continue
            theirs = dict(zip(ROW_LAYERS, key[1:]))
            rep, rside = next(((c, s) for c, s in cells if c != g.name), (None, None))
            if rep is None:
                continue            # only this cell has that edge: the self-abutment check above
            others = len({c for c, _ in cells}) - 1
            how = "" if (rside == "left") == (side == "right") else " (mirrored)"
            pair = f"{g.name} | {rep}{how}" if side == "right" else f"{rep}{how} | {g.name}"
            share = f"; {others} other cell(s) share that edge" if others > 1 else ""
            for L in ROW_LAYERS:
                if L == "nwell":
                    mine_gap = _uncovered(mine[L], theirs[L])
                    their_gap = _uncovered(theirs[L], mine[L])
                else:
                    imp_t = theirs["nsdm"] + theirs["psdm"]
                    imp_m = mine["nsdm"] + mine["psdm"]
                    mine_gap = _uncovered(mine[L], imp_t)
                    their_gap = _uncovered(theirs[L], imp_m)
                for whose, gaps in (("this cell's", mine_gap), ("the neighbour's", their_gap)):
                    if not gaps or (L, side, rep) in seen:
                        continue
                    seen.add((L, side, rep))
                    a, c = gaps[0]
                    what = "nwell" if L == "nwell" else "implant (nsdm or psdm)"
                    out.append(ctx.f(CHECK, f"wells.pair_gap:{L}", L,
                                     (x * g.dbu, (b.bottom + (a + c) / 2) * g.dbu), "hard",
                                     f"{pair}: {whose} {L} [{fmt(gaps)}] at the shared edge meets no {what} "
                                     f"of the other cell (this cell [{fmt(mine[L])}], neighbour "
                                     f"[{fmt(theirs[L])}]): {L} breaks across the boundary{share}"))
    return out


def _continues(ref, prof):
    """every interval of ref overlaps (shares a length with) some interval of prof"""
    return all(any(min(b, d) - max(a, c) > 0 for c, d in prof) for a, b in ref)


def _template_profile(ctx, L, H):
    t = ctx.tech.template
    g = ctx.g
    if L in ("nsdm", "psdm") and ctx.g.name in getattr(ctx.library, "tap_cells", []) \
            and L in t.get("tap", {}):
        # tap cells carry the opposite implant around their taps: the template states where
        a, b = t["tap"][L]
        return ((g.u(a), g.u(b)),)
    if L == "nwell" and "well" in t:
        return ((g.u(t["well"]["nwell_bottom"]), g.u(t["well"]["nwell_top"])),)
    if "implant" in t:
        im = t["implant"]
        if L == "nsdm":
            return ((g.u(im["nsdm_bottom"]), g.u(im["np_boundary"])),)
        if L == "psdm":
            return ((g.u(im["np_boundary"]), g.u(im["psdm_top"])),)
    return None


def run(ctx: Ctx):
    g, out = ctx.g, []
    b = g.boundary
    if b is None:
        return out
    W, H = b.width(), b.height()
    has_ndiff = not (g.r("diff") & g.r("nsdm")).is_empty()
    has_pdiff = not (g.r("diff") & g.r("psdm")).is_empty()
    lib = ctx.library
    for L in ROW_LAYERS:
        r = g.r(L)
        needed = {"nwell": has_pdiff, "nsdm": has_ndiff, "psdm": has_pdiff}[L]
        if r.is_empty() and not needed:
            continue
        left, right = edge_profile(r, b.left, H), edge_profile(r, b.right, H)
        fmt = lambda p: ",".join(f"{a*g.dbu:.3f}..{c*g.dbu:.3f}" for a, c in p) or "none"
        if not _continues(left, right) or not _continues(right, left):
            out.append(ctx.f(CHECK, f"wells.continuity:{L}", L, b, "hard",
                             f"{L} at the left edge [{fmt(left)}] and at the right edge [{fmt(right)}] do not "
                             f"overlap: {L} breaks in a row of this cell abutted to itself"))
        ref = _template_profile(ctx, L, H)
        for side, prof in (("left", left), ("right", right)):
            xy = (b.left * g.dbu if side == "left" else b.right * g.dbu, H * g.dbu / 2)
            if ref is not None:
                # the template fixes the edges: they must be exactly these numbers
                if prof != ref:
                    out.append(ctx.f(CHECK, f"wells.edge_profile:{L}", L, xy, "hard",
                                     f"{L} at the {side} edge [{fmt(prof)}] differs from the template [{fmt(ref)}]"))
            elif L in lib.profiles and lib.profiles[L][0] == H:
                com = lib.profiles[L][1]
                if not _continues(com, prof):
                    out.append(ctx.f(CHECK, f"wells.continuity:{L}", L, xy, "hard",
                                     f"{L} at the {side} edge [{fmt(prof)}] does not continue the library's common "
                                     f"edge profile [{fmt(com)}]: {L} breaks next to a typical neighbour"))
    # per neighbour pair: every distinct edge of the library
    out.extend(_pair_continuity(ctx))
    # tap reach
    out.extend(_tap_reach(ctx))
    return out


def _tap_reach(ctx: Ctx):
    g, out, lib, t = ctx.g, [], ctx.library, ctx.tech
    b = g.boundary
    ndiff = (g.r("diff") & g.r("nsdm")).merged()
    pdiff = (g.r("diff") & g.r("psdm")).merged()
    if ndiff.is_empty() and pdiff.is_empty():
        return out
    if lib is None or lib.tap is None:
        return [ctx.f(CHECK, "wells.no_tap_cell", "tap", None, "info",
                      f"no tap cell matching /{t.tap_pattern}/ with both an n and a p tap: tap reach not checked")]
    if g.name == lib.tap[1]:
        return out
    tw, _, ntap, ptap = lib.tap
    W = b.width()
    P = g.u(t.tap_pitch)
    k = 1
    while k * P < tw + W:
        k += 1
    span = k * P                      # tap cells at x = 0 and x = span
    own_n = (g.r("tap") & g.r("nsdm")).merged()
    own_p = (g.r("tap") & g.r("psdm")).merged()
    reach = g.u(t.tap_reach)
    site = g.u(ctx.tech.default_site()[0]) if ctx.tech.default_site() else g.u(0.005)
    lo, hi = tw, span - W
    xs = sorted({lo, hi, lo + ((hi - lo) // 2 // site) * site})
    worst = None
    for x in xs:
        tr = db.Trans(db.Vector(x, 0))
        taps_n = ntap + ntap.transformed(db.Trans(db.Vector(span, 0))) + own_n.transformed(tr)
        taps_p = ptap + ptap.transformed(db.Trans(db.Vector(span, 0))) + own_p.transformed(tr)
        for dif, taps, kind in ((pdiff, taps_n, "pdiff/ntap"), (ndiff, taps_p, "ndiff/ptap")):
            if dif.is_empty():
                continue
            far = dif.transformed(tr) - taps.sized(reach)
            if not far.is_empty():
                p = far.bbox().center()
                worst = (kind, x, db.Point(p.x - x, p.y))
                break
        if worst:
            break
    if worst:
        kind, x, p = worst
        out.append(ctx.f(CHECK, "wells.tap_reach", "diff", p, "hard",
                         f"{kind}: diffusion farther than {t.tap_reach} um from a tap with tap cell {lib.tap[1]} "
                         f"every {k * t.tap_pitch:g} um (cell placed at x={x*g.dbu:.2f})"))
    return out
