"""LEF versus layout: SIZE equals the boundary; each LEF pin shape is covered by same-net layout metal
of its layer; each pin label lies inside its LEF pin; OBS (with the pins) cover all layout metal."""
from __future__ import annotations

import klayout.db as db

from . import Ctx, lef_region
from ..layers import METALS

CHECK = "lef_vs_layout"


def _net_reaches_pin(ctx, name, pin):
    """the labelled net carries metal overlapping one of the pin's LEF shapes (label on a connected layer)"""
    net = ctx.net
    comps = net.label_nets.get(name, set())
    for L in METALS:
        pr = lef_region(pin.shapes, L, ctx.g.dbu)
        if pr.is_empty():
            continue
        for node, p in net.polys.items():
            if node[0] == L and net.comp_of[node] in comps and not pr.interacting(db.Region(p)).is_empty():
                return True
    return False


def run(ctx: Ctx):
    g, m, out = ctx.g, ctx.m, []
    if m is None:
        return out
    b = g.boundary
    if m.size is not None and b is not None:
        w, h = b.width() * g.dbu, b.height() * g.dbu
        if abs(w - m.size[0]) > 1e-6 or abs(h - m.size[1]) > 1e-6:
            out.append(ctx.f(CHECK, "lef.size", g.boundary_layer, b, "hard",
                             f"LEF SIZE {m.size[0]:.3f} x {m.size[1]:.3f} but layout boundary {w:.3f} x {h:.3f} um"))
        if abs(m.origin[0]) > 1e-9 or abs(m.origin[1]) > 1e-9:
            out.append(ctx.f(CHECK, "lef.origin", "", None, "hard", f"LEF ORIGIN {m.origin} is not 0 0"))
    net = ctx.net
    label_names = {t for t, *_ in g.labels}
    for pin in m.pins.values():
        for L in METALS:
            pr = lef_region(pin.shapes, L, g.dbu)
            if pr.is_empty():
                continue
            comps = net.label_nets.get(pin.name)
            if not comps:
                out.append(ctx.f(CHECK, "lef.pin_unlabelled", L, pr.bbox(), "hard",
                                 f"LEF pin {pin.name} on {L} has no label of that name on layout metal"))
                continue
            same = db.Region()
            for node, p in net.polys.items():
                if node[0] == L and net.comp_of[node] in comps:
                    same.insert(p)
            miss = pr.merged() - same
            for p in list(miss.each())[:3]:
                out.append(ctx.f(CHECK, "lef.pin_not_covered", L, p.bbox(), "hard",
                                 f"LEF pin {pin.name}: {p.bbox().width()*g.dbu:.3f} x {p.bbox().height()*g.dbu:.3f} um of its {L} "
                                 f"shape is not covered by layout {L} of net {pin.name}"))
    # labels inside their LEF pin
    for text, L, x, y in g.labels:
        pin = m.pins.get(text)
        if pin is None:
            continue
        pr = lef_region(pin.shapes, L, g.dbu).merged()
        if pr.is_empty():
            if any(s[0] in METALS for s in pin.shapes) and not _net_reaches_pin(ctx, text, pin):
                out.append(ctx.f(CHECK, "lef.label_layer", L, db.Point(x, y), "hard",
                                 f"label {text} is on {L} but LEF pin {text} has no {L} shape"))
            continue
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if (probe - pr).count() == probe.count() and pr.interacting(probe).is_empty():
            out.append(ctx.f(CHECK, "lef.label_outside_pin", L, db.Point(x, y), "hard",
                             f"label {text} on {L} lies outside LEF pin {text}"))
    # OBS + pins cover all layout metal
    for L in METALS:
        lay = g.r(L)
        if lay.is_empty():
            continue
        cover = lef_region(m.obs, L, g.dbu)
        for pin in m.pins.values():
            cover += lef_region(pin.shapes, L, g.dbu)
        rest = lay - cover.merged()
        for p in list(rest.each())[:3]:
            bb = p.bbox()
            out.append(ctx.f(CHECK, "lef.obs_missing", L, bb, "hard",
                             f"{bb.width()*g.dbu:.3f} x {bb.height()*g.dbu:.3f} um of layout {L} is covered by neither a LEF pin nor OBS"))
    return out
