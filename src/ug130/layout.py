"""Parameterised gdstk layout pieces on the ug130_cml template.

A cell is composed of: the template frame (boundary, rails, wells, implants, npc band),
transistor strips (diffusion with contact columns and gates), poly contacts in the npc
band, li1 wires and pins.  Every number comes from tech/template.toml (template.T).
"""
import math

import gdstk

from .template import HEIGHT, LAYERS, SITE, T, snap

R = T["rules"]
LIB = T["library"]["name"]


class Cell:
    def __init__(self, name, sites, npc=True, implants=True, body=True):
        self.name = name
        if sites > T["cell"]["max_sites"]:
            raise ValueError(f"{name}: {sites} sites is wider than the template's max_sites "
                             f"({T['cell']['max_sites']}): two such cells abutting between taps break LU.2/LU.3")
        self.width = snap(sites * SITE)
        self.cell = gdstk.Cell(name)
        self.pins = {}          # name -> list of (layer, rect)
        self.frame(npc=npc, implants=implants, body=body)

    # ---- primitives -------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        l, d = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        l, d = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=d))

    def pin(self, name, layer, rect, lx=None, ly=None):
        """A pin: label at (lx, ly) (default rect centre) and the pin-purpose shape."""
        x0, y0, x1, y1 = rect
        self.rect(layer + ".pin", *rect)
        self.label(layer + ".label", name, (x0 + x1) / 2 if lx is None else lx,
                   (y0 + y1) / 2 if ly is None else ly)
        self.pins.setdefault(name, []).append((layer, rect))

    # ---- template frame ---------------------------------------------------
    def frame(self, npc=True, implants=True, body=True):
        w, h = self.width, HEIGHT
        self.rect("prBoundary", 0, 0, w, h)
        self.rect("areaid.sc", 0, 0, w, h)
        rl = T["rails"]
        for net, yc in (("VGND", 0.0), ("VPWR", h)):
            r1 = self.rect("met1", 0, yc - rl["met1_width"] / 2, w, yc + rl["met1_width"] / 2)
            self.rect("li1", 0, yc - rl["li1_width"] / 2, w, yc + rl["li1_width"] / 2)
            n = round(w / rl["mcon_pitch"])
            for i in range(n):
                xc = (i + 0.5) * rl["mcon_pitch"]
                self.rect("mcon", xc - R["mcon"] / 2, yc - R["mcon"] / 2,
                          xc + R["mcon"] / 2, yc + R["mcon"] / 2)
            self.pin(net, "met1", r1, lx=rl["mcon_pitch"] / 2, ly=yc)
        wl = T["well"]
        ov = wl["nwell_side_overhang"]
        nw = self.rect("nwell", -ov, wl["nwell_bottom"], w + ov, wl["nwell_top"])
        if body:
            # body pins as the kit names them: VPB on nwell, VNB on the substrate
            self.rect("nwell.pin", 0, wl["nwell_bottom"], w, h)
            self.label("nwell.label", "VPB", rl["mcon_pitch"] / 2, h)
            self.label("pwell.label", "VNB", rl["mcon_pitch"] / 2, 0)
            x = rl["mcon_pitch"] / 2
            self.rect("pwell.pin", x - 0.085, -0.085, x + 0.085, 0.085)
            self.pins.setdefault("VPB", []).append(("nwell", nw))
        if implants:
            im = T["implant"]
            self.rect("nsdm", 0, im["nsdm_bottom"], w, im["np_boundary"])
            self.rect("psdm", 0, im["np_boundary"], w, im["psdm_top"])
        if npc:
            for y0, y1 in T["npc"]["bands"]:
                self.rect("npc", 0, y0, w, y1)

    # ---- devices ----------------------------------------------------------
    def contact_column(self, x, y0, y1, enc, layer="diff", clear_rails=True):
        """licons stacked in y inside [y0, y1] (diff or tap) with enclosure enc; li bar over them.
        With clear_rails the li bar keeps the relaxed li1 spacing from both li1 rails.
        Returns the li rect."""
        lc, sp = R["licon"], R["licon_space"]
        y0, y1 = y0 + enc, y1 - enc
        if clear_rails:
            gap = T["rails"]["li1_width"] / 2 + T["relaxed"]["li1_space"] + R["li_enc2"]
            y0, y1 = max(y0, gap), min(y1, HEIGHT - gap)
        enc = 0
        avail = (y1 - y0) - 2 * enc
        n = max(1, int(math.floor((avail + sp) / (lc + sp) + 1e-9)))
        span = n * lc + (n - 1) * sp
        yb = snap((y0 + y1) / 2 - span / 2)
        for i in range(n):
            yy = yb + i * (lc + sp)
            self.rect("licon1", x - lc / 2, yy, x + lc / 2, yy + lc)
        return (snap(x - lc / 2), snap(yb - R["li_enc2"]), snap(x + lc / 2),
                snap(yb + span + R["li_enc2"]))

    def mos(self, y0, w, cols):
        """A transistor strip.  cols: list of ('c', x) contact columns and ('g', x, L) gates,
        in x order, starting and ending with a contact column.  Returns dict x -> li rect
        of each contact column and list of gate poly rects."""
        enc = R["licon_diff_enc"]
        xs = [c[1] for c in cols]
        x0 = xs[0] - R["licon"] / 2 - enc
        x1 = xs[-1] + R["licon"] / 2 + enc
        self.rect("diff", x0, y0, x1, y0 + w)
        bars, gates = {}, []
        for c in cols:
            if c[0] == "c":
                bars[c[1]] = self.contact_column(c[1], y0, y0 + w, enc)
                self.rect("li1", *bars[c[1]])
            else:
                L = c[2] if len(c) > 2 else R["poly_width"]
                gates.append(self.rect("poly", c[1] - L / 2, y0 - R["poly_endcap"],
                                       c[1] + L / 2, y0 + w + R["poly_endcap"]))
        return bars, gates

    def polycon(self, x, y, li_vertical=True, lx=None, n=1):
        """Poly contact at (x, y): n licons side by side (pitch 0.34) centred on x, poly pad
        (0.05 / 0.08 enclosure) and li pad.
        lx shifts the licon (not the li pin landing) when a pad would come too near an edge."""
        lc = R["licon"]
        cx = x if lx is None else lx
        p = lc + R["licon_space"]
        xs = [snap(cx + (i - (n - 1) / 2) * p) for i in range(n)]
        for xi in xs:
            self.rect("licon1", xi - lc / 2, y - lc / 2, xi + lc / 2, y + lc / 2)
        e1, e2 = R["licon_poly_enc"], R["licon_poly_enc2"]
        pad = self.rect("poly", xs[0] - lc / 2 - e1, y - lc / 2 - e2, xs[-1] + lc / 2 + e1, y + lc / 2 + e2)
        x, cx = min(x, xs[0]), max(x, xs[-1])
        if li_vertical:
            # 0.01 more than li.5 so the pad's area (0.17 x 0.35) clears li.6 (0.0561) by more
            # than a rounding step
            e = R["li_enc2"] + 0.01
            li = (min(x, cx) - lc / 2, y - lc / 2 - e, max(x, cx) + lc / 2, y + lc / 2 + e)
        else:
            li = (min(x, cx) - lc / 2 - R["li_enc2"], y - lc / 2, max(x, cx) + lc / 2 + R["li_enc2"],
                  y + lc / 2)
        return pad, self.rect("li1", *li)

    def write(self, path):
        lib = gdstk.Library(LIB, unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        lib.write_gds(path)


def inverter_stage(c, xs, nf, wn, wp, a_row, yn=None, yp=None, pin_a=None, s_net_top="VPWR"):
    """A CMOS inverter stage with its own diffusion: source column at xs, nf fingers
    (S g D g S ...), input poly contact above the first source column on a npc-band row.
    Returns (input li rect, output x, output bars (N, P), x of the last column)."""
    inset = T["cell"]["diff_rail_inset"]
    yn = inset if yn is None else yn
    yp = snap(HEIGHT - inset - wp) if yp is None else yp
    cols = [("c", xs)]
    for i in range(nf):
        cols += [("g", xs + (2 * i + 1) * SITE / 2), ("c", xs + (i + 1) * SITE)]
    nb, ng = c.mos(yn, wn, cols)
    pb, pg = c.mos(yp, wp, cols)
    # sources to rails, drains joined
    for i, (kind, x, *_) in enumerate(cols):
        if kind != "c":
            continue
        k = (i // 2)
        if k % 2 == 0:  # source column
            b = nb[x]
            c.rect("li1", b[0], 0, b[2], b[3])
            b = pb[x]
            c.rect("li1", b[0], b[1], b[2], HEIGHT)
        else:           # drain column: N and P joined through the band
            c.rect("li1", nb[x][0], nb[x][1], nb[x][2], pb[x][3])
    # gates: N and P gate of each finger joined; input pad at the first source column
    for g_n, g_p in zip(ng, pg):
        c.rect("poly", g_n[0], g_n[1], g_n[2], g_p[3])
    pad, li = c.polycon(xs, a_row)
    c.rect("poly", pad[0], pad[1], ng[-1][2], pad[3])
    xd = xs + SITE
    return li, xd, (nb[xd], pb[xd]), cols[-1][1]


# ---- pieces for the differential families ---------------------------------------------

def strip(c, x0, y0, w, seq):
    """A transistor strip from left to right starting with a contact column whose centre is x0.
    seq alternates column nets and gates: ["VGND", ("VBN", 0.3), "S", ("VBN", 0.3), "VGND"].
    Contact-to-gate spacing is 0.08 (licon.11 0.055 + margin), so the column pitch is L + 0.33.
    Returns (cols, gates): cols = list of (net, x, li bar); gates = list of (net, x, L, poly)."""
    cols_spec, x = [], x0
    for item in seq:
        if isinstance(item, tuple):
            net, L = item
            x = snap(x + R["licon"] / 2 + 0.08 + L / 2)
            cols_spec.append(("g", x, L, net))
            x = snap(x + L / 2 + 0.08 + R["licon"] / 2)
        else:
            cols_spec.append(("c", x, item))
    bars, gates = c.mos(y0, w, [(k[0], k[1], k[2]) if k[0] == "g" else (k[0], k[1]) for k in cols_spec])
    cols = [(k[2], k[1], bars[k[1]]) for k in cols_spec if k[0] == "c"]
    gl = [(k[3], k[1], k[2], g) for k, g in zip([k for k in cols_spec if k[0] == "g"], gates)]
    return cols, gl


def strip_width(seq):
    """Distance from the first to the last contact column centre of a strip."""
    return snap(sum(L + 0.33 for item in seq if isinstance(item, tuple) for _, L in [item]))


def mcon(c, x, y):
    """mcon at (x, y) with its met1 landing (0.03 / 0.06 enclosure). Returns the met1 rect."""
    h = R["mcon"] / 2
    c.rect("mcon", x - h, y - h, x + h, y + h)
    return c.rect("met1", x - h - R["met1_mcon_enc2"], y - h - R["met1_mcon_enc"],
                  x + h + R["met1_mcon_enc2"], y + h + R["met1_mcon_enc"])


def via(c, x, y):
    """via (met1-met2) at (x, y) with met1 and met2 landings (0.055 / 0.085)."""
    h = R["via"] / 2
    c.rect("via", x - h, y - h, x + h, y + h)
    e1, e2 = R["met1_via_enc"], R["met1_via_enc2"]
    c.rect("met1", x - h - e1, y - h - e2, x + h + e1, y + h + e2)
    c.rect("met2", x - h - e2, y - h - e1, x + h + e2, y + h + e1)


def bias_strap(c, net, y):
    """Full-width met2 bias strap and pin."""
    hw = T["bias"]["met2_width"] / 2
    r = c.rect("met2", 0, y - hw, c.width, y + hw)
    c.pin(net, "met2", r, lx=SITE / 2, ly=y)
    return r
