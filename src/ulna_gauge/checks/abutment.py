"""Abutment: the cell next to itself left/right, mirrored, and in a flipped row (sharing a rail).
On the abutted shapes: no new spacing violation on diff/tap, poly, li1, met1, met2, nsdm, psdm, npc,
nwell; the power rails join; no labelled net of one copy touches a different labelled net of the other."""
from __future__ import annotations

import klayout.db as db

from . import Ctx
from . import neighbours
from . import flipped
from .place import configs, new_space_violations
from ..layers import SPACING

CHECK = "abutment"


def net_regions(ctx: Ctx, layers=("li1", "met1", "met2")):
    net = ctx.net
    comp_name = {}
    for name, comps in net.label_nets.items():
        for c in comps:
            comp_name.setdefault(c, set()).add(name)
    out = {}
    for node, p in net.polys.items():
        if node[0] in layers:
            for name in comp_name.get(net.comp_of[node], ()):
                out.setdefault(name, {}).setdefault(node[0], db.Region()).insert(p)
    return out


def run(ctx: Ctx):
    g, out = ctx.g, []
    b = g.boundary
    if b is None:
        return out
    W, H = b.width(), b.height()
    nets = net_regions(ctx)
    rails = []
    if ctx.m is not None:
        rails = [p.name for p in ctx.m.pins.values() if p.use in ("POWER", "GROUND") and p.shape == "ABUTMENT"]
    minw = g.u(0.14)
    for cname, tr, axis in configs(W, H):
        for L, (rule, val) in SPACING.items():
            ra = g.r(L)
            if ra.is_empty():
                continue
            rb = ra.transformed(tr)
            v = new_space_violations(ra, rb, g.u(val))
            for p in list(v.each())[:3]:
                out.append(ctx.f(CHECK, f"abutment.space:{rule}", L, p.bbox(), "hard",
                                 f"{cname}: {L} spacing below {rule} {val} um across the abutment"))
        # rails join
        for rail in rails:
            ra = nets.get(rail, {}).get("met1")
            if ra is None:
                continue
            rb = ra.transformed(tr)
            # which rail should meet which: side-by-side -> same rail; flipped row -> the shared one
            if axis == "y":
                y_shared = 0 if cname == "flip_below" else H
                if not ra.interacting(db.Region(db.Box(0, y_shared - 1, W, y_shared + 1))).count():
                    continue
            j = ra.sized(1) & rb.sized(1)
            bb = j.bbox()
            span = 0 if j.is_empty() else (bb.height() if axis == "x" else bb.width())
            need = minw if axis == "x" else W
            if j.is_empty() or span < need:
                out.append(ctx.f(CHECK, "abutment.rail_join", "met1", b, "hard",
                                 f"{cname}: {rail} met1 rail does not join its copy "
                                 f"(shared span {span*g.dbu:.3f} um, need {need*g.dbu:.3f} um)"))
        # shorts between different labelled nets
        for na, la in nets.items():
            for nb_, lb in nets.items():
                if na == nb_ or ctx.net.label_nets[na] & ctx.net.label_nets[nb_]:
                    continue    # same name, or two labels of one electrical net
                for L, ra in la.items():
                    if L not in lb:
                        continue
                    x = ra & lb[L].transformed(tr)
                    if not x.is_empty():
                        out.append(ctx.f(CHECK, "abutment.short", L, x.bbox(), "hard",
                                         f"{cname}: {L} of {na} overlaps {L} of {nb_} of the neighbour"))
    # other cells of the library as neighbours (neighbours.py: every distinct edge profile)
    out.extend(neighbours.run(ctx))
    # other cells of the library in a flipped row above/below (flipped.py: stated neighbour set)
    out.extend(flipped.run(ctx))
    return out
