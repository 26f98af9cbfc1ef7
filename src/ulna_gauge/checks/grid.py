"""Grid: every vertex on the manufacturing grid; cell size and origin on the site grid; signal pins
on the stated pin grid (when the technology gives one)."""
from __future__ import annotations

import klayout.db as db

from . import Ctx, lef_region
from ..layers import LAYERS

CHECK = "grid"


def _on(v, step, off=0.0, eps=1e-6):
    q = (v - off) / step
    return abs(q - round(q)) < eps


def run(ctx: Ctx):
    g, t, out = ctx.g, ctx.tech, []
    gr = g.u(t.grid)
    for name in LAYERS:
        r = g.raw[name]
        if r.is_empty():
            continue
        eps = r.grid_check(gr, gr)
        n = eps.count()
        for ep in list(eps.each())[:5]:
            out.append(ctx.f(CHECK, "grid.vertex", name, ep.first.p1, "hard",
                             f"{name} vertex off the {t.grid} um manufacturing grid"
                             + (f" ({n} off-grid vertices on this layer)" if n > 1 else "")))
    # cell size / origin on the site grid
    site = None
    if ctx.m is not None and ctx.m.site and ctx.m.site in t.sites:
        site = t.sites[ctx.m.site]
    elif t.default_site():
        site = t.default_site()
    b = g.boundary
    if b is None:
        out.append(ctx.f(CHECK, "grid.no_boundary", "", None, "hard",
                         "cell has no prBoundary / areaid.sc shape: size and origin cannot be checked"))
    elif site is not None:
        w, h = b.width() * g.dbu, b.height() * g.dbu
        if not _on(w, site[0]) or not (_on(h, site[1])):
            out.append(ctx.f(CHECK, "grid.site_size", g.boundary_layer, b, "hard",
                             f"cell {w:.3f} x {h:.3f} um is not a multiple of the site {site[0]} x {site[1]} um"))
        if b.left != 0 or b.bottom != 0:
            out.append(ctx.f(CHECK, "grid.origin", g.boundary_layer, b.p1, "hard",
                             f"cell boundary lower-left at ({b.left*g.dbu:.3f}, {b.bottom*g.dbu:.3f}), not at the origin"))
    elif ctx.m is not None and ctx.m.site:
        out.append(ctx.f(CHECK, "grid.unknown_site", "", None, "info",
                         f"site {ctx.m.site} not defined in LEF or --tech: site grid not checked"))
    # pins on the pin grid
    pg = t.pin_grid
    if pg and ctx.m is not None:
        layer = pg.get("layer", "li1")
        land = pg.get("landing", 0.17)
        for pin in ctx.m.pins.values():
            if not pin.is_signal:
                continue
            bias = t.template.get("bias", {})
            y_bias = bias.get(pin.name.lower() + "_y")
            if y_bias is not None:
                # a bias pin: a met2 strap across the cell, centred on its template row
                br = lef_region(pin.shapes, "met2", g.dbu).merged()
                bb = br.bbox()
                hw = bias.get("met2_width", 0) / 2
                want = (g.u(y_bias - hw), g.u(y_bias + hw))
                if br.is_empty() or (bb.bottom, bb.top) != want or (g.boundary is not None and (
                        bb.left > g.boundary.left or bb.right < g.boundary.right)):
                    out.append(ctx.f(CHECK, "grid.bias_row", "met2", bb.center() if not br.is_empty() else None,
                                     "hard", f"bias pin {pin.name} is not a met2 strap across the cell at "
                                     f"y = {y_bias} +- {hw} (template [bias])"))
                continue
            pr = lef_region(pin.shapes, layer, g.dbu).merged()
            if pr.is_empty():
                out.append(ctx.f(CHECK, "grid.pin_layer", layer, None, "hard",
                                 f"signal pin {pin.name} has no {layer} shape (pin grid is on {layer})"))
                continue
            bb = pr.bbox()
            ok = False
            jmin, jmax = pg.get("j_min", -10**6), pg.get("j_max", 10**6)
            x0, y0 = bb.left * g.dbu, bb.bottom * g.dbu
            i0 = int((x0 - pg["x_offset"]) // pg["x_pitch"]) - 1
            j0 = int((y0 - pg["y_offset"]) // pg["y_pitch"]) - 1
            for i in range(i0, i0 + 2 + int(bb.width() * g.dbu / pg["x_pitch"]) + 2):
                for j in range(max(j0, jmin), min(jmax, j0 + 2 + int(bb.height() * g.dbu / pg["y_pitch"]) + 2) + 1):
                    cx, cy = pg["x_offset"] + i * pg["x_pitch"], pg["y_offset"] + j * pg["y_pitch"]
                    lb = db.Box(g.u(cx - land / 2), g.u(cy - land / 2), g.u(cx + land / 2), g.u(cy + land / 2))
                    if (db.Region(lb) - pr).is_empty():
                        ok = True
                        break
                if ok:
                    break
            if not ok:
                out.append(ctx.f(CHECK, "grid.pin_off_grid", layer, bb, "hard",
                                 f"pin {pin.name}: no {land} um landing centred on a pin-grid point "
                                 f"(x={pg['x_offset']}+{pg['x_pitch']}i, y={pg['y_offset']}+{pg['y_pitch']}j, j in [{jmin},{jmax}]) lies inside the pin"))
    return out
