"""Generator input for the FSCL arithmetic cells (xor2; full-adder sum and carry halves, thesis
Section 4.6), built with ug130.diff.Diff from the pieces in ug130.layout like cells/layout/fscl.py.
Device sizes come from tech/sizing.toml: tail, loads and sources [fscl]; the series-gated pairs
[fscl_arith] (see reports/cells_dc_arith.md).

Gate order.  Every input's gates are joined by one poly bar in the npc band, so the gates of one
input must be contiguous in x.  An XOR-type level (source s1 steers into D1 with g, into D2 with
g_n; source s0 the other way round) is drawn as three strips

    [s1 |g| D1]   [D2 |g| s0 |g_n| D1]   [D2 |g_n| s1]

whose gates read g g g_n g_n from left to right (xor_level()).

Routing (xor2): the tail node T and the lower pair's drain B0 share the met1 track y = 0.555,
x-disjoint; B1 runs on a second met1 track at y = 0.95 (0.395 above the first: 0.165 met1 space
between the two 0.23 tracks, our relaxed met1 rule), kept off the tail where the VBN riser lands;
X on li1 at row 6 and X_N on met1 at row 7 over the PMOS row, as in fscl_buf_1.

ADiff adds to Diff: a second NMOS track (track2), and input pads that may sit beyond the outer
gates of their join (one-finger pairs with L = 0.15 leave no pin-grid x on the gates): the join is
carried along the band to the nearest pin-grid x whose pad keeps the relaxed poly space from all
other poly and the relaxed li1 space from all li1 in the band, and 0.37 from every riser, read
back from the cell's own geometry."""
import math

from ug130.diff import BAND, F, PG, ROW_HI, SZ, Diff, grid_x, row_y, tail_seq
from ug130.template import T

G = SZ["fscl_arith"]
R = T["rules"]
RX = T["relaxed"]
PAD_POLY = R["licon"] / 2 + R["licon_poly_enc"]      # poly pad half width
PAD_LI = R["licon"] / 2                               # li pad half width
TRACK2_Y = 0.95       # second met1 track: 0.555 + 0.23 + 0.165 (relaxed met1 space)


class ADiff(Diff):
    def track2(self, net):
        self.track(net, TRACK2_Y, self.ncols(net))

    def input_pins(self, nets):
        """All joins first (so every pad sees every other input's poly in the band), then pads."""
        for n in nets:
            self.join(n)
        return [self.input_pin(n) for n in nets]


def xor_level(d, s1, s0, g, g_n, d1, d2, w, L, align=None):
    """XOR-type level: s1 -g-> d1, s1 -g_n-> d2, s0 -g-> d2, s0 -g_n-> d1, one finger each,
    in three strips with the gates of g, then g_n, contiguous."""
    d.nstrip([s1, (g, L), d1], w, align=align or s1)
    d.nstrip([d2, (g, L), s0, (g_n, L), d1], w)
    d.nstrip([d2, (g_n, L), s1], w, align=align or s1)


def _loads_sources(d, o, on):
    d.nstrip([on, (on, F["l_load"]), "VGND", (o, F["l_load"]), o], F["w_load"], align=on)
    d.build([([o, ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), on], F["w_src"])])


def _outputs(d, o, on):
    """o on li1 (row 6), on on met1 (row 7); the on pin on its load column (pin-grid x)."""
    d.diode(o)
    d.diode(on)
    d.output_li(o, row_y(6))
    d.output_met1(on, row_y(7), pin_col=len(d.ncols(on)) - 1)


def fscl_xor2_1(name):
    """FSCL XOR/XNOR (two-level series gating): X = A ^ B, X_N = not X."""
    assert F["nf_load"] == 1 and F["nf_src"] == 1 and G["nf_pair2"] == 1, \
        "tech/sizing.toml: fscl_xor2_1 is written for one pair finger a side, one load / source finger"
    w, L = G["w_pair2"], G["l_pair2"]
    d = ADiff(name)
    d.nstrip(tail_seq(F["nf_tail"], F["l_tail"], "T"), F["w_tail"])
    d.nstrip(["B1", ("B", L), "T", ("B_N", L), "B0"], w)
    xor_level(d, "B1", "B0", "A", "A_N", "X", "X_N", w, L)
    _loads_sources(d, "X", "X_N")
    d.track("T", row_y(1), d.ncols("T"))
    d.track("B0", row_y(1), d.ncols("B0"))
    d.track2("B1")
    _outputs(d, "X", "X_N")
    d.bias("VBN", "n")
    d.bias("VBP", "p")
    d.input_pins(["B", "B_N", "A", "A_N"])
    return d.c


# ---- full-adder carry half (one pair finger a side, [fscl_carry]) ---------------------------
# Five NMOS strips, the tail merged into the third (its width equals the pairs'):
#
#   L [T |A| A1 |B| CO_N]   M [A0 |B| P1 |B_N| A1]   R [CO |B_N| A0 |A_N| T |VBN| VGND |VBN| T |VBN| VGND]
#   C [CO_N |CI| P1 |CI_N| CO]   loads [CO_N |CO_N| VGND |CO| CO]
#
# and the PMOS sources over the loads (their CO column above the load's CO column), not after
# them.  The two B gates (L, M) and the two B_N gates (M, R) sit side by side across a diffusion
# break, so their pads sit on the join between the strips.  A pads over L's end column T, A_N on
# its own gate, CI / CI_N over C's end columns: every input pad is on the pin grid.
# Routing: met1 row 1 (0.555): T (L, R, tail), then CO_N (C -> load); met1 at 0.95: A0 (M, R),
# then CO (C -> load); A1 rises in li1 from L and M to a li1 lane at y = 2.2 (above the pads'
# li1, left of the CO run); P1 rises from M and C through a mcon in the band and met1 risers to a
# met1 lane at row 6 (0.14 wide); CO on li1 at row 6 (R, load, PMOS); CO_N on met1 at row 7 (L,
# load, PMOS).  Every pad keeps >= 0.37 from li1 risers and >= 0.40 from met1 risers (pin access).
CARRY_A1_Y = 2.2
M1W = 0.14


def _ceil_grid(x, off=0.0):
    """smallest x' >= x with x' - off on the pin grid"""
    i = math.ceil((x - off - PG["x_offset"]) / PG["x_pitch"] - 1e-9)
    return round(grid_x(i) + off, 4)


class CDiff(ADiff):
    def place(self, strips, ws, src_at, right=0.0):
        """strips: list of (seq, w, x of first column); PMOS sources with their first column at
        src_at; `right`: the least cell width asked for by shapes drawn later (e.g. a pad beside
        the last strip).  Returns the Cell."""
        from ug130.diff import span
        from ug130.layout import Cell, strip
        from ug130.template import HEIGHT, SITE, snap
        edge = 0.085 + 0.06 + 0.155
        width = max([src_at + span(ws[0]) + edge, right] + [x0 + span(seq) + edge for seq, _, x0 in strips])
        c = self.c = Cell(self.name, math.ceil(width / SITE - 1e-9))
        for i, (seq, w, x0) in enumerate(strips):
            y0 = 0.305 if w >= 0.63 else T["cell"]["diff_rail_inset"]
            cl, gl = strip(c, x0, y0, w, seq)
            self.cols += [(n, x, b, i, "n") for n, x, b in cl]
            self.gates += [(n, x, L, p, i, "n") for n, x, L, p in gl]
        cl, gl = strip(c, src_at, snap(HEIGHT - T["cell"]["diff_rail_inset"] - ws[1]), ws[1], ws[0])
        self.cols += [(n, x, b, -1, "p") for n, x, b in cl]
        self.gates += [(n, x, L, p, -1, "p") for n, x, L, p in gl]
        for n, x, b, _, row in self.cols:
            if n == "VGND":
                c.rect("li1", b[0], 0, b[2], b[3])
            elif n == "VPWR":
                c.rect("li1", b[0], b[1], b[2], HEIGHT)
        return c

    def col(self, net, k):
        """the k-th NMOS column of net (left to right)"""
        return sorted(self.ncols(net))[k]

    def pad_at(self, net, gx, pin=True):
        """Join the gates of `net` and put its pad at the pin-grid x gx (checked, not searched)."""
        assert abs(grid_x(round((gx - PG["x_offset"]) / PG["x_pitch"])) - gx) < 1e-6, f"{self.name}: {net} pad off grid"
        for k in self.riser_x():
            if abs(gx - k) < 0.37 - 1e-9:
                raise ValueError(f"{self.name}: pad {net} at {gx} is {abs(gx - k):.3f} from a riser")
        for k in self._met1_risers:
            if abs(gx - k) < 0.40 - 1e-9:
                raise ValueError(f"{self.name}: pad {net} at {gx} is {abs(gx - k):.3f} from a met1 riser")
        gs = self.join(net)
        jl, jr = min(g[3][0] for g in gs), max(g[3][2] for g in gs)
        el, er = min(jl, gx - PAD_POLY), max(jr, gx + PAD_POLY)
        for n, x, L, p, _, row in self.gates:
            if n != net and p[0] < er + RX["poly_space"] - 1e-6 and p[2] > el - RX["poly_space"] + 1e-6 \
                    and p[3] > BAND[0]:
                raise ValueError(f"{self.name}: pad/join of {net} within the poly space of gate {n} at {x}")
        self.c.rect("poly", el, BAND[0], er, BAND[1])
        _, li = self.c.polycon(gx, ROW_HI)
        if pin:
            self.c.pin(net, "li1", li)
        return li

    def m1_riser(self, x, b, y):
        """NMOS column up to the band (li1), mcon there, met1 riser (0.14) up to y."""
        from ug130.layout import mcon
        self.rise(x, b, ROW_HI + 0.085)
        self._met1_risers.append(x)
        mcon(self.c, x, ROW_HI)
        self.c.rect("met1", x - M1W / 2, ROW_HI, x + M1W / 2, y + M1W / 2)

    def m1_lane(self, y, x0, x1, ends):
        """met1 lane (0.14 wide) at y from x0 to x1 with a landing (0.29 x 0.23) at each x in ends"""
        self.c.rect("met1", min(x0, x1), y - M1W / 2, max(x0, x1), y + M1W / 2)
        for x in ends:
            self.c.rect("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def fscl_facarry_1(name):
    """FSCL full-adder carry half (thesis Section 4.6, eq. 4.20): CO = maj(A, B, CI), CO_N = not CO.
    Bottom level A (T -> A1 / A0), middle B (A1: B -> CO_N, B_N -> P1; A0: B -> P1, B_N -> CO),
    top CI on P1 (CI -> CO_N, CI_N -> CO)."""
    from ug130.diff import span
    from ug130.layout import mcon
    g = SZ["fscl_carry"]
    assert F["nf_load"] == 1 and F["nf_src"] == 1 and g["nf_pair"] == 1 and F["nf_tail"] == 3, \
        "tech/sizing.toml: fscl_facarry_1 is written for [fscl_carry] nf_pair = 1, 3 tail fingers, 1 load / source finger"
    assert F["w_tail"] == g["w_pair"], "tech/sizing.toml: the tail shares the pair diffusion ([fscl] w_tail = [fscl_carry] w_pair)"
    w, L, lt = g["w_pair"], g["l_pair"], F["l_tail"]
    sL = ["T", ("A", L), "A1", ("B", L), "CO_N"]
    sM = ["A0", ("B", L), "P1", ("B_N", L), "A1"]
    sR = ["CO", ("B_N", L), "A0", ("A_N", L), "T", ("VBN", lt), "VGND", ("VBN", lt), "T", ("VBN", lt), "VGND"]
    sC = ["CO_N", ("CI", L), "P1", ("CI_N", L), "CO"]
    sLd = ["CO_N", ("CO_N", F["l_load"]), "VGND", ("CO", F["l_load"]), "CO"]
    sP = ["CO", ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), "CO_N"]
    pitch = L + 0.33                                   # column pitch of the pair strips
    gap = 0.6
    xL = grid_x(1)                                     # A pad over L's first column (T)
    cL = xL + span(sL)                                 # L's CO_N (met1 riser)
    pB = _ceil_grid(cL + 0.40)                         # B pad: 0.40 from the CO_N met1 riser
    xM = _snap(max(cL + gap, pB + 0.40 - pitch))       # M's P1 (met1 riser) 0.40 from the B pad
    a1M = xM + span(sM)                                # M's A1 (li1 riser)
    pBN = _ceil_grid(a1M + 0.37)
    # R: CO riser >= 0.37 right of the B_N pad, A_N gate (R.CO + 1.5 pitch) on the pin grid
    xR = _ceil_grid(max(a1M + gap, pBN + 0.37) + 1.5 * pitch, 0.0) - 1.5 * pitch
    xR = _snap(xR)
    endR = xR + span(sR)
    xC = _ceil_grid(endR + gap)                        # CI pad over C's CO_N
    xLd = _snap(xC + span(sC) + gap)
    xP = _snap(xLd + span(sLd))                        # PMOS CO column over the load's CO column
    d = CDiff(name)
    d._met1_risers = []
    d.place([(sL, w, xL), (sM, w, xM), (sR, w, xR), (sC, w, xC), (sLd, F["w_load"], xLd)],
            (sP, F["w_src"]), xP)
    c = d.c
    y6, y7 = row_y(6), row_y(7)
    # NMOS tracks
    d.track("T", row_y(1), d.ncols("T"))
    d.track("CO_N", row_y(1), [d.col("CO_N", 1), d.col("CO_N", 2)])
    d.track2("A0")
    d.track("CO", TRACK2_Y, [d.col("CO", 1), d.col("CO", 2)])
    # loads
    d.diode("CO")
    d.diode("CO_N")
    # CO on li1 at row 6: R's CO and the load's CO rise, the run ends on the PMOS CO column
    xs = []
    for k in (0, 2):
        x, b = d.col("CO", k)
        d.rise(x, b, y6 + 0.085)
        xs.append(x)
    px, pb = d.pcols("CO")[0]
    run = c.rect("li1", min(xs) - 0.085, y6 - 0.085, px + 0.085, y6 + 0.085)
    c.rect("li1", pb[0], y6 - 0.085, pb[2], pb[3])
    c.pin("CO", "li1", run, lx=_ceil_grid(min(xs)), ly=y6)
    # CO_N on met1 at row 7: L's CO_N and the load's CO_N, mcon onto the PMOS CO_N column
    ends = []
    for k in (0, 2):
        x, b = d.col("CO_N", k)
        d.m1_riser(x, b, y7)
        ends.append(x)
    qx, _ = d.pcols("CO_N")[0]
    mcon(c, qx, y7)
    d.m1_lane(y7, ends[0], qx, ends + [qx])
    x, b = d.col("CO_N", 0)
    c.pin("CO_N", "li1", (b[0], b[1], b[2], ROW_HI + 0.085), ly=row_y(2))
    # P1: M's and C's P1 through the band, met1 lane at row 6
    ends = []
    for k in (0, 1):
        x, b = d.col("P1", k)
        d.m1_riser(x, b, y6)
        ends.append(x)
    d.m1_lane(y6, ends[0], ends[1], ends)
    # A1: L's and M's A1 rise in li1 to the lane at CARRY_A1_Y
    xs = []
    for k in (0, 1):
        x, b = d.col("A1", k)
        d.rise(x, b, CARRY_A1_Y + 0.085)
        xs.append(x)
    c.rect("li1", xs[0] - 0.085, CARRY_A1_Y - 0.085, xs[1] + 0.085, CARRY_A1_Y + 0.085)
    assert xs[1] + 0.085 + RX["li1_space"] <= d.col("CO", 0)[0] - 0.085 + 1e-6, "A1 lane runs into the CO run"
    d.bias("VBN", "n")
    d.bias("VBP", "p")
    # pads (all joins first, so every check sees every gate)
    for n in ("A", "A_N", "B", "B_N", "CI", "CI_N"):
        d.join(n)
    d.pad_at("A", xL)
    d.pad_at("B", pB)
    d.pad_at("B_N", pBN)
    d.pad_at("A_N", _snap(xR + 1.5 * pitch))
    d.pad_at("CI", xC)
    d.pad_at("CI_N", _snap(xC + span(sC)))
    return c


def _snap(v):
    return round(round(v / 0.005) * 0.005, 4)


# ---- full-adder sum half (one pair finger a side, [fscl_sum]) ------------------------------
# Six NMOS strips and the loads, the tail on its own at the left, the gates of every input
# contiguous (VBN | A_N | A | B B | B_N B_N | CI CI | CI_N CI_N):
#
#   t [VGND |VBN| T |VBN| VGND |VBN| T]   s1 [A0 |A_N| T |A| A1 |B| P0]   s2 [A0 |B| P1 |B_N| A1]
#   s3 [A0 |B_N| P0 |CI| S_N]   s4 [S |CI| P1 |CI_N| S_N]   s5 [P0 |CI_N| S]
#   loads [S_N |S_N| VGND |S| S], the PMOS sources [S_N |VBP| VPWR |VBP| S] over them
#
# PMOS over the loads: the loads' diode pads take the lower poly-contact row (SDiff.diode_lo), the
# VBP gates are joined above them and carried to a pad beside the load strip (SDiff.bias_beside).
# The S_N load column rises in li1 straight into the PMOS S_N column; the PMOS S column drops in
# li1 onto the S diode pad.
# Routing: met1 row 1 (0.555): T, then A1, then S (s4, s5, load); met1 at 0.95: A0 (s1, s2, s3),
# then S_N (s3, s4, load); P1 rises through mcons in the band and met1 risers to a met1 lane at
# row 6; P0 rises in li1 to a li1 lane at row 7 (it crosses the P1 lane on the other layer).
# Pads keep >= 0.37 from li1 risers and >= 0.40 from met1 risers (pad_at checks it).
# Pins: the inputs on their pads (row 4); S and S_N on their diode pads' li1 (row 3).


class SDiff(CDiff):
    """CDiff with the PMOS sources stacked over the diode loads."""

    def diode_lo(self, net):
        """Diode load with its gate pad on the lower poly-contact row (a horizontal li1 pad,
        joined to its drain column), leaving the upper row free above it.  Returns the li rect."""
        from ug130.diff import ROW_LO
        g = [g for g in self.gates_of(net, "n") if any(
            abs(x - g[1]) < g[2] / 2 + 0.2 for x, _ in self.ncols(net))][0]
        n = 2 if g[2] >= 2 * R["licon"] + R["licon_space"] + 2 * R["licon_poly_enc"] else 1
        pad, li = self.c.polycon(g[1], ROW_LO, li_vertical=False, n=n)
        self.c.rect("poly", g[3][0], g[3][1], g[3][2], pad[3])
        dx, db = min(self.ncols(net), key=lambda c: abs(c[0] - g[1]))
        self.c.rect("li1", db[0], db[1], db[2], max(db[3], li[3]))     # drain column up to the pad
        return self.c.rect("li1", min(li[0], dx - 0.085), li[1], max(li[2], dx + 0.085), li[3])

    @staticmethod
    def beside_join_y():
        """Bottom of a poly join that runs above lower-row pads at the relaxed poly space."""
        from ug130.diff import ROW_LO
        return _snap(ROW_LO + R["licon"] / 2 + R["licon_poly_enc2"] + RX["poly_space"])

    def bias_beside(self, net, row, gx):
        """Gates of `net` in `row` joined by a poly bar above the lower-row pads (relaxed poly
        space from them) and carried to a pad at gx on the upper row (beside the strip under
        them), then mcon, met1 riser and via onto the bias strap."""
        from ug130.layout import bias_strap, mcon, via
        gs = self.gates_of(net, row)
        y0 = self.beside_join_y()
        y1 = _snap(y0 + R["poly_width"])
        for g in gs:
            p = g[3]
            self.c.rect("poly", p[0], min(p[1], y0), p[2], max(p[3], y1))
        xs = [g[3][0] for g in gs] + [g[3][2] for g in gs]
        self.c.rect("poly", min(xs + [gx]), y0, max(xs + [gx]), y1)
        _, li = self.c.polycon(gx, ROW_HI, li_vertical=False)
        mcon(self.c, gx, ROW_HI)
        yb = T["bias"][net.lower() + "_y"]
        self.c.rect("met1", gx - M1W / 2, min(yb, ROW_HI), gx + M1W / 2, max(yb, ROW_HI))
        via(self.c, gx, yb)
        bias_strap(self.c, net, yb)
        return li


def fscl_fasum_1(name):
    """FSCL full-adder sum half (thesis Section 4.6, eq. 4.20): S = A ^ B ^ CI, S_N = not S.
    Bottom level A (T -> A1 / A0), middle B (A1: B -> P0, B_N -> P1; A0: B -> P1, B_N -> P0),
    top CI (P1: CI -> S, CI_N -> S_N; P0: CI -> S_N, CI_N -> S)."""
    from ug130.diff import span
    from ug130.layout import mcon
    g = SZ["fscl_sum"]
    assert F["nf_load"] == 1 and F["nf_src"] == 1 and g["nf_pair"] == 1 and F["nf_tail"] == 3, \
        "tech/sizing.toml: fscl_fasum_1 is written for [fscl_sum] nf_pair = 1, 3 tail fingers, 1 load / source finger"
    w, L, lt = g["w_pair"], g["l_pair"], F["l_tail"]
    st = ["VGND", ("VBN", lt), "T", ("VBN", lt), "VGND", ("VBN", lt), "T"]
    s1 = ["A0", ("A_N", L), "T", ("A", L), "A1", ("B", L), "P0"]
    s2 = ["A0", ("B", L), "P1", ("B_N", L), "A1"]
    s3 = ["A0", ("B_N", L), "P0", ("CI", L), "S_N"]
    s4 = ["S", ("CI", L), "P1", ("CI_N", L), "S_N"]
    s5 = ["P0", ("CI_N", L), "S"]
    sLd = ["S_N", ("S_N", F["l_load"]), "VGND", ("S", F["l_load"]), "S"]
    sP = ["S_N", ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), "S"]
    p = L + 0.33                                   # pair column pitch
    gap = 0.6                                      # column to column across a diffusion break
    edge = R["licon"] / 2 + R["licon_diff_enc"] + T["implant"]["diff_edge_inset"]
    # s1: the A pad on its own gate (on the pin grid), the A_N pad one pitch left of its gate
    # (over the break between the tail and s1)
    a = _snap(_ceil_grid(edge + span(st) + gap + 1.5 * p) - 1.5 * p)
    xt = _snap(a - gap - span(st))
    pA, pAN = _snap(a + 1.5 * p), _snap(a - p / 2)
    pB = _ceil_grid(a + span(s1) + 0.37)               # 0.37 right of s1's P0 (li1 riser)
    b = _snap(max(a + span(s1) + gap, pB + 0.40 - p))  # s2's P1 (met1 riser) 0.40 right of it
    pBN = _ceil_grid(b + p + 0.40)
    c = _snap(max(b + span(s2) + gap, pBN + 0.37 - p))  # s3's P0 (li1 riser)
    pCI = _ceil_grid(c + p + 0.37)
    d = _snap(max(c + span(s3) + gap, pCI + 0.40 - p))  # s4's P1 (met1 riser)
    pCIN = _ceil_grid(d + p + 0.40)
    e = _snap(max(d + span(s4) + gap, pCIN + 0.37))     # s5's P0 (li1 riser)
    xg = _snap(e + span(s5) + gap)                      # loads, the PMOS sources over them
    # VBP pad beside the loads: its poly at the relaxed space from the S load gate
    gS = xg + span(sLd) - R["licon"] / 2 - 0.08        # right edge of the S load gate
    gv = _snap(gS + RX["poly_space"] + PAD_POLY)
    right = gv + PAD_LI + R["li_enc2"] + RX["li1_space"] / 2
    d_ = SDiff(name)
    d_._met1_risers = []
    c_ = d_.place([(st, F["w_tail"], xt), (s1, w, a), (s2, w, b), (s3, w, c), (s4, w, d),
                   (s5, w, e), (sLd, F["w_load"], xg)], (sP, F["w_src"]), xg, right=right)
    y6, y7 = row_y(6), row_y(7)
    col = d_.col
    # NMOS tracks
    d_.track("T", row_y(1), d_.ncols("T"))
    d_.track("A1", row_y(1), d_.ncols("A1"))
    d_.track("S", row_y(1), d_.ncols("S"))
    d_.track("A0", TRACK2_Y, d_.ncols("A0"))
    d_.track("S_N", TRACK2_Y, d_.ncols("S_N"))
    # loads: pads on the lower row; S_N rises into the PMOS S_N column, the PMOS S column drops
    # onto the S pad
    li_sn = d_.diode_lo("S_N")
    li_s = d_.diode_lo("S")
    x, bb = col("S_N", 2)
    px, pb = d_.pcols("S_N")[0]
    assert abs(px - x) < 1e-6
    d_.rise(x, bb, pb[1] + 0.01)
    qx, qb = d_.pcols("S")[0]
    assert li_s[0] < qx + 0.085 and qx - 0.085 < li_s[2], f"{name}: PMOS S column misses the S pad"
    c_.rect("li1", qb[0], li_s[1], qb[2], qb[3])
    # P1: met1 risers to a met1 lane at row 6
    ends = []
    for x, bb in d_.ncols("P1"):
        d_.m1_riser(x, bb, y6)
        ends.append(x)
    d_.m1_lane(y6, min(ends), max(ends), ends)
    # P0: li1 risers to a li1 lane at row 7
    xs = []
    for x, bb in d_.ncols("P0"):
        d_.rise(x, bb, y7 + 0.085)
        xs.append(x)
    c_.rect("li1", min(xs) - 0.085, y7 - 0.085, max(xs) + 0.085, y7 + 0.085)
    # bias
    d_.bias("VBN", "n")
    d_.bias_beside("VBP", "p", gv)
    # input pads (all joins first, so every check sees every gate)
    for n in ("A", "A_N", "B", "B_N", "CI", "CI_N"):
        d_.join(n)
    for n, gx in (("A_N", pAN), ("A", pA), ("B", pB), ("B_N", pBN), ("CI", pCI), ("CI_N", pCIN)):
        d_.pad_at(n, gx)
    # outputs: the diode pads' li1 (row 3), each holding a pin-grid landing
    for n, li in (("S_N", li_sn), ("S", li_s)):
        lx = _ceil_grid(li[0] + PAD_LI)
        assert lx + PAD_LI <= li[2] + 1e-6, f"{name}: no pin-grid landing on the {n} pad"
        c_.pin(n, "li1", li, lx=lx, ly=ROW_HI - PG["y_pitch"])
    return c_
