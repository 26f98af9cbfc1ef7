"""The differential-cell builder (`Diff`): composes FSCL/CVSL/DSLL cells from the pieces in
ug130.layout (strip, polycon, mcon, via, bias_strap): NMOS strips
(tail, stacked pairs, diode loads) in one row from left to right, the PMOS current sources at
the right end of the PMOS row, and routing on fixed resources of the template:

  met1 over the NMOS row   y = 0.555, 0.925   (pin rows 1, 2)
  band (poly joins, pads)  y = 1.665          (pin row 4: input pads = pins; mcons for risers)
  li1 / met1 over the empty PMOS row  y = 2.035, 2.405, 2.775 (pin rows 5-7)
  met2 bias straps        VBN 1.2, VBP 2.16   (template [bias])

Device sizes come from tech/sizing.toml; nothing is retyped here."""
import math
import tomllib

from .layout import Cell, bias_strap, mcon, strip, via
from .template import HEIGHT, LAYERS, SITE, TECH, T, snap

SZ = tomllib.load(open(TECH / "sizing.toml", "rb"))
F = SZ["fscl"]
R = T["rules"]
ROW_LO, ROW_HI = T["npc"]["poly_contact_rows"]
PG = T["pin_grid"]
B = T["bias"]
RX = T["relaxed"]
REACH = 1.0          # how far a poly join may be carried past its outer gates to reach a pad
GAP = 0.6            # contact centre to contact centre across a diffusion break (0.31 relaxed diff)
N_Y0 = 0.305         # NMOS strips with W >= 0.63 start here: two licons fit, li1 clear of VGND
BAND = (ROW_HI - 0.165, ROW_HI + 0.165)     # poly joins share the pad's poly extent


def row_y(j):
    return round(PG["y_offset"] + j * PG["y_pitch"], 4)


def grid_x(i):
    return round(PG["x_offset"] + i * PG["x_pitch"], 4)


def span(seq):
    """Distance from the first to the last contact column centre of a strip sequence."""
    return snap(sum(it[1] + 0.33 for it in seq if isinstance(it, tuple)))


def tail_seq(nt, lt, node="S"):
    """Tail current source: columns alternate VGND / node, the last one is node."""
    seq = []
    for j in range(nt + 1):
        seq.append(node if (nt - j) % 2 == 0 else "VGND")
        if j < nt:
            seq.append(("VBN", lt))
    return seq


def pair_seq(src, a, d_a, a_n, d_an, L):
    """A differential pair with two fingers a side sharing the source node `src`:
    src |a| d_a |a| src |a_n| d_an |a_n| src.  `a` steers current out of d_a."""
    return [src, (a, L), d_a, (a, L), src, (a_n, L), d_an, (a_n, L), src]


class Diff:
    """Builder for one differential cell.  Call strip() for each NMOS strip from left to right
    (optionally aligning one column of it on the pin grid), then sources(), then routing."""

    def __init__(self, name):
        self.name = name
        self.items = []          # (kind, seq, w, y0, align_net)
        self.cols = []           # (net, x, li bar, strip index, row)
        self.gates = []          # (net, x, L, poly rect, strip index, row)

    def nstrip(self, seq, w, align=None):
        self.items.append(("n", seq, w, N_Y0 if w >= 0.63 else T["cell"]["diff_rail_inset"], align))

    def build(self, pstrips, x0=0.72, sites_min=0, pre=None):
        """Place the NMOS strips from x0 and then the PMOS strips [(seq, w)] left to right after
        them, each top-aligned under VPWR.  pre(cell) draws what sits left of x0 (e.g. an inverter
        stage) once the Cell exists.  Returns the Cell."""
        x = x0
        xs = []
        for kind, seq, w, y0, align in self.items:
            if align is not None:     # put the first column of net `align` on the pin grid
                off, k = 0.0, None
                for it in seq:
                    if isinstance(it, tuple):
                        off += it[1] + 0.33
                    elif it == align:
                        k = off
                        break
                xg = x + k
                i = math.ceil((xg - PG["x_offset"]) / PG["x_pitch"] - 1e-9)
                x = snap(x + grid_x(i) - xg)
            xs.append(x)
            x = snap(x + span(seq) + GAP)
        xp = snap(x + 0.24)
        pxs = []
        for seq, w in pstrips:
            pxs.append(xp)
            xp = snap(xp + span(seq) + GAP)
        width = xp - GAP + 0.085 + 0.06 + 0.155
        c = self.c = Cell(self.name, max(sites_min, math.ceil(width / SITE - 1e-9)))
        if pre is not None:
            self.pre = pre(c)
        for i, ((kind, seq, w, y0, _), xx) in enumerate(zip(self.items, xs)):
            cl, gl = strip(c, xx, y0, w, seq)
            self.cols += [(n, x_, b, i, "n") for n, x_, b in cl]
            self.gates += [(n, x_, L, p, i, "n") for n, x_, L, p in gl]
        for j, ((seq, w), xx) in enumerate(zip(pstrips, pxs)):
            cl, gl = strip(c, xx, snap(HEIGHT - T["cell"]["diff_rail_inset"] - w), w, seq)
            self.cols += [(n, x_, b, -1 - j, "p") for n, x_, b in cl]
            self.gates += [(n, x_, L, p, -1 - j, "p") for n, x_, L, p in gl]
        ext = {i: (y0, w) for i, (_, _, w, y0, _) in enumerate(self.items)}
        ext.update({-1 - j: (snap(HEIGHT - T["cell"]["diff_rail_inset"] - w), w)
                    for j, (_, w) in enumerate(pstrips)})
        for k, (n, x_, b, i, row) in enumerate(self.cols):           # rails
            if n == "VGND":
                b = self._rail_licons(x_, b, *ext[i])
                c.rect("li1", b[0], 0, b[2], b[3])
            elif n == "VPWR":
                b = self._rail_licons(x_, b, *ext[i])
                c.rect("li1", b[0], b[1], b[2], HEIGHT)
            self.cols[k] = (n, x_, b, i, row)
        return c

    def _rail_licons(self, x, bar, y0, w):
        """A source column on VGND/VPWR joins its li1 rail, so it needs no li1 clearance from
        the rail: fill the whole diffusion height with licons.  The licon-to-diffusion contact
        resistance is the dominant series resistance of the column (Magic R extraction: the
        FSCL PMOS source's VPWR column with 2 licons 354 ohm, with 3 240 ohm), and it
        degenerates the current sources.  Returns the (possibly taller) li bar."""
        lc, sp, enc = R["licon"], R["licon_space"], R["licon_diff_enc"]
        n = max(1, int(math.floor((w - 2 * enc + sp) / (lc + sp) + 1e-9)))
        l, d = LAYERS["licon1"]
        old = [p for p in self.c.cell.polygons if p.layer == l and p.datatype == d
               and abs((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2 - x) < 1e-3
               and bar[1] - 1e-6 <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= bar[3] + 1e-6]
        if n <= len(old):
            return bar
        self.c.cell.remove(*old)
        span_ = n * lc + (n - 1) * sp
        yb = snap(y0 + w / 2 - span_ / 2)
        for k in range(n):
            yy = yb + k * (lc + sp)
            self.c.rect("licon1", x - lc / 2, yy, x + lc / 2, yy + lc)
        nb = (bar[0], snap(min(bar[1], yb - R["li_enc2"])), bar[2],
              snap(max(bar[3], yb + span_ + R["li_enc2"])))
        self.c.rect("li1", *nb)
        return nb

    # ---- queries --------------------------------------------------------------------
    def ncols(self, net):
        return [(x, b) for n, x, b, _, row in self.cols if n == net and row == "n"]

    def pcols(self, net):
        return [(x, b) for n, x, b, _, row in self.cols if n == net and row == "p"]

    def gates_of(self, net, row=None):
        return [g for g in self.gates if g[0] == net and (row is None or g[5] == row)]

    def riser_x(self):
        """x of every li1 bar that rises into the band (pads keep 0.37 from them)."""
        return getattr(self, "_risers", [])

    # ---- routing pieces ----------------------------------------------------------------
    def track(self, net, y, xs_bars):
        """met1 track at y joining li1 bars at xs_bars (each bar is extended to cover y)."""
        c = self.c
        for x, b in xs_bars:
            if b[1] > y - 0.085 or b[3] < y + 0.085:
                c.rect("li1", b[0], min(b[1], y - 0.085), b[2], max(b[3], y + 0.085))
            mcon(c, x, y)
        xs = [x for x, _ in xs_bars]
        c.rect("met1", min(xs) - 0.145, y - 0.115, max(xs) + 0.145, y + 0.115)

    def join(self, net, row=None):
        gs = self.gates_of(net, row)
        xs = [g[3] for g in gs]
        for g in xs:
            self.c.rect("poly", g[0], min(g[1], BAND[0]), g[2], max(g[3], BAND[1]))
        self.c.rect("poly", min(g[0] for g in xs), BAND[0], max(g[2] for g in xs), BAND[1])
        return gs

    def band_shapes(self, layer, y0, y1):
        """x extents of the cell's shapes on `layer` that overlap the band y0..y1 (read back
        from the geometry drawn so far, not assumed)."""
        l, dt = LAYERS[layer]
        out = []
        for p in self.c.cell.polygons:
            if p.layer == l and p.datatype == dt:
                (a, b), (c, d) = p.bounding_box()
                if b < y1 and d > y0:
                    out.append((a, c))
        return out

    def input_pin(self, net, pin=True):
        """Join the gates of `net` and put its pad on the nearest pin-grid x to the join's middle
        that keeps the relaxed poly space from every other poly, the relaxed li1 space from every
        li1 shape in the band and 0.37 from every riser; the join may be carried up to REACH past
        its outer gates to get there.  The pad is a pin unless pin=False (a gate driven from
        inside the cell).  Returns (pad x, pad li1 rect)."""
        gs = self.join(net)
        jl, jr = min(g[3][0] for g in gs), max(g[3][2] for g in gs)
        poly = [(a, b) for a, b in self.band_shapes("poly", BAND[0], BAND[1])
                if not (a >= jl - 1e-6 and b <= jr + 1e-6)]
        li = self.band_shapes("li1", ROW_HI - 0.175 - RX["li1_space"], ROW_HI + 0.175 + RX["li1_space"])
        ph, lh = R["licon"] / 2 + R["licon_poly_enc"], R["licon"] / 2
        mid = (jl + jr) / 2
        cands = []
        i = math.floor((jl - REACH - PG["x_offset"]) / PG["x_pitch"])
        while grid_x(i) <= jr + REACH:
            cands.append(grid_x(i))
            i += 1
        for gx in sorted(cands, key=lambda x: (round(abs(x - mid), 4), x)):   # ties: left
            el, er = min(jl, gx - ph), max(jr, gx + ph)
            if any(b > el - RX["poly_space"] + 1e-6 and a < er + RX["poly_space"] - 1e-6 for a, b in poly):
                continue
            if any(b > gx - lh - RX["li1_space"] + 1e-6 and a < gx + lh + RX["li1_space"] - 1e-6
                   for a, b in li):
                continue
            if any(abs(gx - k) < 0.37 - 1e-9 for k in self.riser_x()):
                continue
            self.c.rect("poly", el, BAND[0], er, BAND[1])
            _, lirect = self.c.polycon(gx, ROW_HI)
            if pin:
                self.c.pin(net, "li1", lirect)
            return gx, lirect
        raise ValueError(f"{self.name}: no pin-grid x for input {net} within {REACH} um of [{jl}, {jr}]")

    def bias(self, net, row):
        """Gates of `net` joined and taken up (VBP) or down (VBN) to its met2 strap."""
        gs = self.join(net, row)
        gx = snap((gs[0][1] + gs[-1][1]) / 2)
        self.c.polycon(gx, ROW_HI)
        mcon(self.c, gx, ROW_HI)
        yb = B[net.lower() + "_y"]
        self.c.rect("met1", gx - 0.07, min(yb, ROW_HI), gx + 0.07, max(yb, ROW_HI))
        via(self.c, gx, yb)
        bias_strap(self.c, net, yb)

    def diode(self, net):
        """Diode load: gate pad (two licons on a wide gate) joined in li1 to its drain column."""
        g = [g for g in self.gates_of(net, "n") if any(
            abs(x - g[1]) < g[2] / 2 + 0.2 for x, _ in self.ncols(net))][0]
        self.c.rect("poly", g[3][0], g[3][1], g[3][2], BAND[1])
        n = 2 if g[2] >= 2 * R["licon"] + R["licon_space"] + 2 * R["licon_poly_enc"] else 1
        pad, li = self.c.polycon(g[1], ROW_HI, n=n)
        dx = min((x for x, _ in self.ncols(net)), key=lambda x: abs(x - g[1]))
        self.c.rect("li1", min(li[0], dx - 0.085), li[1], max(li[2], dx + 0.085), li[3])
        return dx

    def rise(self, x, b, y):
        """Extend an NMOS column's li1 bar up to y (through the band)."""
        self._risers = self.riser_x() + [x]
        return self.c.rect("li1", b[0], b[1], b[2], y)

    def output_li(self, net, y, pin=True):
        """Output on li1: every NMOS column of `net` rises to a li1 run at y over the PMOS row
        that ends on the PMOS source column of `net` (which must be its leftmost P column)."""
        c = self.c
        xs = [x for x, _ in self.ncols(net)]
        for x, b in self.ncols(net):
            self.rise(x, b, y + 0.085)
        px, pb = self.pcols(net)[0]
        run = c.rect("li1", min(xs) - 0.085, y - 0.085, px + 0.085, y + 0.085)
        c.rect("li1", pb[0], y - 0.085, pb[2], pb[3])
        if pin:
            i = math.ceil((min(xs) - PG["x_offset"]) / PG["x_pitch"])
            c.pin(net, "li1", run, lx=grid_x(i), ly=y)

    def output_met1(self, net, y, pin_col=None):
        """Output joined in met1 at y over the PMOS row: every NMOS column of `net` rises
        into the band, mcon, met1 riser; mcon onto the PMOS column.  The li1 pin is the
        riser bar of NMOS column `pin_col` (default: the first), landing on pin row 2."""
        c = self.c
        xs = []
        for x, b in self.ncols(net):
            self.rise(x, b, ROW_HI + 0.085)
            mcon(c, x, ROW_HI)
            c.rect("met1", x - 0.07, ROW_HI, x + 0.07, y)
            xs.append(x)
        px, pb = self.pcols(net)[0]
        mcon(c, px, y)
        xs.append(px)
        c.rect("met1", min(xs) - 0.145, y - 0.115, max(xs) + 0.145, y + 0.115)
        x, b = self.ncols(net)[pin_col or 0]
        c.pin(net, "li1", (b[0], b[1], b[2], ROW_HI + 0.085), ly=row_y(2))
