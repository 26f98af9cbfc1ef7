"""Pin access: each signal pin needs an access point on the router's track grid of its layer, inside
the pin with the cut's enclosure, whose via pad on the layer above is clear (spacing) of OBS and of
other pins' shapes on that layer. Pins with none are hard findings; pins with only one are info."""
from __future__ import annotations

import klayout.db as db

from . import Ctx, lef_region
from ..layers import ACCESS_VIA

CHECK = "pin_access"


GRIDS = {"li1": ("li1", "met1"), "met1": ("met1", "met2")}


def access_points(ctx: Ctx, pin, layer):
    """distinct on-grid access points of `pin` on `layer`, over the track grids of the layer and of
    the layer above (the router lands the via on either); None if the pin has no shape there"""
    t = ctx.tech
    grids = [t.tracks[L] for L in GRIDS[layer] if L in t.tracks]
    if not grids:
        return None
    pts = None
    for gr in grids:
        p = _points(ctx, pin, layer, gr)
        if p is None:
            return None
        pts = (pts or set()) | set(p)
    return sorted(pts)


def _points(ctx, pin, layer, grid):
    g, m = ctx.g, ctx.m
    xo, xp, yo, yp = grid
    av = ACCESS_VIA[layer]
    pr = lef_region(pin.shapes, layer, g.dbu).merged()
    if pr.is_empty():
        return None
    half = g.u(av["cut_size"]) // 2
    enc_pin = (0, 0) if layer == "li1" else (g.u(0.055), g.u(0.085))
    block = lef_region(m.obs, av["above"], g.dbu)
    for other in m.pins.values():
        if other.name != pin.name:
            block += lef_region(other.shapes, av["above"], g.dbu)
    block = block.merged().sized(g.u(av["above_space"]))
    ea, eb = (g.u(v) for v in av["above_enc"])
    pts = []
    bb = pr.bbox()
    import math
    i0 = math.floor((bb.left * g.dbu - xo) / xp)
    i1 = math.ceil((bb.right * g.dbu - xo) / xp)
    j0 = math.floor((bb.bottom * g.dbu - yo) / yp)
    j1 = math.ceil((bb.top * g.dbu - yo) / yp)
    for i in range(i0, i1 + 1):
        for j in range(j0, j1 + 1):
            cx, cy = g.u(xo + i * xp), g.u(yo + j * yp)
            cut = db.Box(cx - half, cy - half, cx + half, cy + half)
            ok_in = False
            for ex, ey in {enc_pin, enc_pin[::-1]}:
                if (db.Region(cut.enlarged(ex, ey)) - pr).is_empty():
                    ok_in = True
                    break
            if not ok_in:
                continue
            for ex, ey in ((ea, eb), (eb, ea)):
                pad = db.Region(cut.enlarged(ex, ey))
                if (pad & block).is_empty():
                    pts.append((cx, cy))
                    break
    return pts


def run(ctx: Ctx):
    out = []
    if ctx.m is None:
        return out
    g = ctx.g
    for pin in ctx.m.pins.values():
        if not pin.is_signal:
            continue
        total, layers, tried = 0, [], False
        for layer in ("li1", "met1"):
            pts = access_points(ctx, pin, layer)
            if pts is None:
                continue
            tried = True
            total += len(pts)
            layers.append(layer)
        if not tried:
            continue
        bb = db.Region()
        for layer in layers:
            bb += lef_region(pin.shapes, layer, g.dbu)
        where = bb.bbox()
        if total == 0:
            out.append(ctx.f(CHECK, "pin_access.none", "/".join(layers), where, "hard",
                             f"pin {pin.name}: no access point on the track grids of {'/'.join(layers)} and the layer above, inside the pin "
                             f"with the via enclosure and a clear pad above"))
        elif total == 1:
            out.append(ctx.f(CHECK, "pin_access.single", "/".join(layers), where, "info",
                             f"pin {pin.name}: only one access point on the track grid"))
    return out
