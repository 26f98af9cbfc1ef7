"""Relaxed rules of the technology file ([relaxed] in the template TOML): spacings wider than the kit
minimum, checked inside the cell and across a right abutment with itself; severity 'relaxed'."""
from __future__ import annotations

import klayout.db as db

from . import Ctx
from .place import new_space_violations

CHECK = "relaxed"
KEYS = {"diff_space": "difftap", "poly_space": "poly", "li1_space": "li1", "met1_space": "met1"}


def run(ctx: Ctx):
    g, out, rel = ctx.g, [], ctx.tech.relaxed
    if not rel:
        return out
    for key, L in KEYS.items():
        if key not in rel:
            continue
        d = g.u(rel[key])
        r = g.r(L)
        if r.is_empty():
            continue
        v = r.space_check(d, False, db.Metrics.Euclidian)
        for ep in list(v.each())[:5]:
            out.append(ctx.f(CHECK, f"relaxed.{key}", L, ep.bbox(), "relaxed",
                             f"{L} spacing {ep.distance()*g.dbu:.3f} um below the relaxed {rel[key]} um"))
        if g.boundary is not None:
            W = g.boundary.width()
            nv = new_space_violations(r, r.transformed(db.Trans(db.Vector(W, 0))), d)
            for p in list(nv.each())[:3]:
                out.append(ctx.f(CHECK, f"relaxed.{key}", L, p.bbox(), "relaxed",
                                 f"{L} spacing below the relaxed {rel[key]} um across a right abutment"))
    return out
