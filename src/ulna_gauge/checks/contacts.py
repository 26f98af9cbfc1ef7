"""Contacts and vias: from the networkx connectivity graph, every layer-to-layer connection of a node
that relies on a single cut where the overlap would fit a second one (with the kit's cut spacing and
the conservative enclosure values of layers.ENCLOSURE), and every transistor gate with no contact."""
from __future__ import annotations

import math
from collections import defaultdict

import klayout.db as db

from . import Ctx
from ..layout import CUT_LINKS
from ..layers import CUTS, ENCLOSURE, LICON_DIFF_TO_GATE, POLY_LICON_TO_DIFF, POLY_LICON_NPC_ENC, POLY_LICON_TO_PDIFF, LICON_DIFF_TO_SC_GATE

CHECK = "contacts"
BASE = {"sd": "diff", "tap": "tap", "poly": "poly", "li1": "li1", "met1": "met1", "met2": "met2"}


def _grid_point_in(region: db.Region, slack: int, grid: int):
    """a grid point inside region eroded by `slack` more dbu, or None"""
    for poly in region.each():
        for tz in poly.decompose_trapezoids():
            b = tz.bbox()
            l, r, bo, t = b.left + slack, b.right - slack, b.bottom + slack, b.top - slack
            if tz.num_points() != 4 or not tz.is_box():
                continue
            x = math.ceil(l / grid) * grid
            y = math.ceil(bo / grid) * grid
            if x <= r and y <= t:
                return db.Point(x, y)
    return None


def second_cut_site(ctx: Ctx, cut: str, lo: tuple, up: tuple, existing: db.Box):
    g, net = ctx.g, ctx.net
    d = CUTS[cut]
    s = g.u(d["size"])
    half = s // 2
    slack = 2
    lo_base, up_base = BASE[lo[0]], BASE[up[0]]

    def enc(shape, base, modes=("adjacent", "opposite")):
        """centres where a cut of size s is enclosed by e1 on all sides and by e2 on two adjacent sides
        (the KLayout deck's reading) and on both sides in one direction (Magic's reading): both hold"""
        e1, e2 = (g.u(v) for v in ENCLOSURE[(cut, base)])
        r = shape if isinstance(shape, db.Region) else db.Region(shape)
        out = None
        for mode in modes:
            if mode == "adjacent":
                combos = [(l, rr, bo, t) for l, rr in ((e2, e1), (e1, e2)) for bo, t in ((e2, e1), (e1, e2))]
            else:
                combos = [(e2, e2, e1, e1), (e1, e1, e2, e2)]
            acc = db.Region()
            for ex_l, ex_r, ey_b, ey_t in combos:
                sx, sy = (ex_l + ex_r) // 2 + half - slack, (ey_b + ey_t) // 2 + half - slack
                acc += r.sized(-sx, -sy, 2).moved((ex_l - ex_r) // 2, (ey_b - ey_t) // 2)
            acc = acc.merged()
            out = acc if out is None else (out & acc)
        return out

    if lo[0] == "sd":
        # diff enclosure is measured to the diffusion edge (the node ends at a gate, handled below)
        # KLayout measures to the diffusion edge (through the gate); Magic to the diffusion node
        # (the gate edge counts): apply each reading to its own shape
        lo_reg = enc(g.r("diff").interacting(db.Region(net.polys[lo])), "diff", ("adjacent",)) & \
            enc(net.polys[lo], "diff", ("opposite",))
    else:
        lo_reg = enc(net.polys[lo], lo_base)
    allowed = lo_reg & enc(net.polys[up], up_base)
    if allowed.is_empty():
        return None
    if lo[0] == "sd":
        # licon.11 per gate: the standard-cell value only for gates Magic reads as scnfet/scpfet
        # (inside areaid.sc and not under lvtn); every other gate keeps the periphery value
        gates = g.r("poly") & g.r("diff")
        sc_gates = (gates & g.r("areaid.sc")) - g.r("lvtn")
        allowed -= sc_gates.sized(g.u(LICON_DIFF_TO_SC_GATE) + half - slack)
        allowed -= (gates - sc_gates).sized(g.u(LICON_DIFF_TO_GATE) + half - slack)
        allowed -= g.r("npc").sized(g.u(0.09) + half - slack)                       # licon.4
    if lo[0] == "poly":
        allowed &= g.r("npc").sized(-(g.u(POLY_LICON_NPC_ENC) + half - slack))
        allowed -= g.r("difftap").sized(g.u(POLY_LICON_TO_DIFF) + half - slack)
        allowed -= (g.r("diff") & g.r("psdm")).sized(g.u(POLY_LICON_TO_PDIFF) + half - slack)
    # keep clear of every cut of this layer (square sizing: conservative)
    allowed -= g.r(cut).sized(g.u(d["space"]) + half - slack)
    if allowed.is_empty():
        return None
    return _grid_point_in(allowed, slack, g.u(ctx.tech.grid))


def run(ctx: Ctx):
    g, net, out = ctx.g, ctx.net, []
    G = net.graph
    pairs = defaultdict(list)
    for cid, (cut, box) in net.cuts.items():
        nb = list(G.neighbors(("cut", cid)))
        if cut not in CUTS:
            continue
        lows = [n for n in nb if n[0] in CUT_LINKS[cut][0]]
        ups = [n for n in nb if n[0] == CUT_LINKS[cut][1]]
        for lo in lows:
            for up in ups:
                pairs[(cut, lo, up)].append(box)
    sev = "hard"
    for (cut, lo, up), boxes in pairs.items():
        if len(boxes) != 1:
            continue
        p = second_cut_site(ctx, cut, lo, up, boxes[0])
        if p is not None:
            out.append(ctx.f(CHECK, "contacts.single_cut", cut, boxes[0], sev,
                             f"{BASE[lo[0]]}-{BASE[up[0]]} connection through one {cut}; a second fits centred at "
                             f"({p.x*g.dbu:.3f}, {p.y*g.dbu:.3f})"))
    # gates with no contact at all
    diff = g.r("diff")
    for node, poly in net.polys.items():
        if node[0] != "poly":
            continue
        if G.degree(node) == 0 and not db.Region(poly).interacting(diff).is_empty():
            out.append(ctx.f(CHECK, "contacts.floating_gate", "poly", poly.bbox(), "hard",
                             "transistor gate poly has no licon1: the gate floats"))
    return out
