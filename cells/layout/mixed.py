"""Generator input for the mixed cells of ug130_cml: the FSCL bias-mirror cell, the CMOS-to-FSCL
input converter, the FSCL-to-CMOS restorer, CVSL inv/xor2 and DSLL inv.

Built with ug130.diff.Diff and the pieces of ug130.layout.  `Mixed` (below) subclasses Diff where
these cells need more than Diff gives: several PMOS strips of their own width and nets (the bias
cell's PMOS diode and replica source, cross-coupled PMOS whose gates are outputs), an x offset so
a CMOS inverter stage can sit at the left end, and a few routing pieces (a met1 riser from an
NMOS column to a met2 strap, a diode pad joined in li1, an li1 run over the PMOS row).
Device sizes come from tech/sizing.toml (ug130.diff.SZ); nothing is retyped here.  Helper
functions start with '_' so that ug130.build does not take them for cells."""
import math

from ug130.diff import BAND, PG, ROW_HI, ROW_LO, SZ, Diff, F, grid_x, row_y
from ug130.layout import bias_strap, inverter_stage, mcon, via
from ug130.template import SITE, T, snap

B = T["bias"]
INSET = T["cell"]["diff_rail_inset"]


class Mixed(Diff):
    """Diff with the routing pieces of the bias, converter, CVSL and DSLL cells."""

    # ---- routing pieces of the mixed cells --------------------------------------------
    def gates_in(self, net, strip_i):
        return [g for g in self.gates if g[0] == net and g[4] == strip_i]

    def join_gates(self, gs):
        """Poly of the gates gs taken into the band and joined there."""
        ps = [g[3] for g in gs]
        for p in ps:
            self.c.rect("poly", p[0], min(p[1], BAND[0]), p[2], max(p[3], BAND[1]))
        self.c.rect("poly", min(p[0] for p in ps), BAND[0], max(p[2] for p in ps), BAND[1])

    def pad(self, x, n=1):
        """Poly contact at (x, ROW_HI) on a joined band; returns its li rect."""
        return self.c.polycon(x, ROW_HI, n=n)[1]

    def to_strap(self, net, x, y_from):
        """mcon at (x, y_from) (on li1 already there), met1 to the met2 strap of `net`, via."""
        c = self.c
        mcon(c, x, y_from)
        yb = B[net.lower() + "_y"]
        c.rect("met1", x - 0.07, min(yb, y_from), x + 0.07, max(yb, y_from))
        via(c, x, yb)

    def col_up(self, x, b, y):
        """Extend a column's li1 bar up (or down, for a PMOS column) to cover y +- 0.085."""
        return self.c.rect("li1", b[0], min(b[1], y - 0.085), b[2], max(b[3], y + 0.085))

    def li_run(self, x0, x1, y):
        return self.c.rect("li1", min(x0, x1) - 0.085, y - 0.085, max(x0, x1) + 0.085, y + 0.085)


def _grid_in(lo, hi, avoid=(), clear=0.37):
    """A pin-grid x in [lo, hi] at least `clear` from every x in avoid."""
    i = math.ceil((lo - PG["x_offset"]) / PG["x_pitch"] - 1e-9)
    while grid_x(i) <= hi + 1e-9:
        if all(abs(grid_x(i) - a) >= clear - 1e-9 for a in avoid):
            return grid_x(i)
        i += 1
    raise ValueError(f"no pin-grid x in [{lo}, {hi}] clear of {avoid}")


# ---- 1. the bias-mirror cell -----------------------------------------------------------

def fscl_bias_1(name):
    """The `fscl_bias` circuit of the sizing (sim/sizing/fscl_tb.sp.in): reference diode XNR and
    tail replica XNM (one strip, gates VBN), pair replica XNP, load replica XLH + start-up XSU
    (one strip), PMOS source replica XPH and PMOS diode XPR at the right end.  VBN and VBP leave
    on the met2 straps; the reference current enters on VBN (the diode's node)."""
    b = SZ["bias"]
    assert (b["nf_nref"], b["nf_nmir"], b["nf_npr"], b["nf_lr"], b["nf_su"], b["nf_pref"],
            b["nf_psr"]) == (3, 3, 2, 1, 1, 1, 1), "fscl_bias_1 is drawn for the finger counts 3,3,2,1,1,1,1"
    assert b["w_nref"] == b["w_nmir"] and b["l_nref"] == b["l_nmir"], "XNR and XNM share one strip"
    assert b["w_lr"] == b["w_su"], "XLH and XSU share one strip"
    d = Mixed(name)
    ln = b["l_nref"]
    # S0: XNR (3 fingers, drains VBN) then XNM (3 fingers, drains TR)
    d.nstrip(["VBN", ("VBN", ln), "VGND", ("VBN", ln), "VBN", ("VBN", ln), "VGND",
              ("VBN", ln), "TR", ("VBN", ln), "VGND", ("VBN", ln), "TR"], b["w_nref"])
    # S1: XNP (2 fingers)
    d.nstrip(["TR", ("VOHR", b["l_npr"]), "VBP", ("VOHR", b["l_npr"]), "TR"], b["w_npr"])
    # S2: XLH (diode VOHR) and XSU (gate VBN, VOHR -> VBP)
    d.nstrip(["VGND", ("VOHR", b["l_lr"]), "VOHR", ("VBN", b["l_su"]), "VBP"], b["w_lr"])
    c = d.build([(["VOHR", ("VBP", b["l_psr"]), "VPWR"], b["w_psr"]),
                 (["VPWR", ("VBP", b["l_pref"]), "VBP"], b["w_pref"])])
    cols = lambda net, i: [(x, bb) for n, x, bb, s, _ in d.cols if n == net and s == i]
    # VBN: S0's gates joined in the band; IREF pad on the pin grid, met1 down to the VBN strap
    g0 = d.gates_in("VBN", 0)
    d.join_gates(g0)
    lo, hi = g0[0][3][0] + 0.135, g0[-1][3][2] - 0.135
    xi = _grid_in(lo + 0.6, hi)
    d.pad(xi)
    # IREF: this pad (li1, on the pin grid) is the reference diode's node, i.e. the VBN net.  It is
    # not labelled as a second port: Magic's `extresist` (the sign-off's R+C extraction) crashes
    # (exit -11) on two port labels on one net (reports/cells_dc_mixed.md); the reference current
    # enters on VBN (strap or this pad).
    d.to_strap("VBN", xi, ROW_HI)
    # the diode: VBN drain columns joined by met1 at row 1, then to the strap
    vb = cols("VBN", 0)
    d.track("VBN", row_y(1), vb)
    c.rect("met1", vb[0][0] - 0.07, row_y(1), vb[0][0] + 0.07, B["vbn_y"])
    via(c, vb[0][0], B["vbn_y"])
    # TR: S0's TR columns and S1's source columns on met1 row 1
    d.track("TR", row_y(1), cols("TR", 0) + cols("TR", 1))
    # VOHR: S1's gates joined, pad; li1 up to row 5, run right to XPH's drain
    g1 = d.gates_in("VOHR", 1)
    d.join_gates(g1)
    (xvbp1, bvbp1), = cols("VBP", 1)
    xo = _grid_in(g1[0][3][0] + 0.135, g1[-1][3][2] - 0.135, avoid=[xvbp1], clear=0.4)
    li = d.pad(xo)
    y5 = row_y(6)
    c.rect("li1", li[0], li[1], li[2], y5 + 0.085)
    (xph, bph), = [(x, bb) for n, x, bb, s, r in d.cols if n == "VOHR" and r == "p"]
    d.li_run(xo, xph, y5)
    d.col_up(xph, bph, y5)
    # S2: XLH diode (its gate pad joined in li1 to the VOHR column, which rises to the row-5 run)
    (xv2, bv2), = cols("VOHR", 2)
    glh, = d.gates_in("VOHR", 2)
    c.rect("poly", glh[3][0], glh[3][1], glh[3][2], BAND[1])
    li = d.pad(glh[1], n=2 if glh[2] >= 0.61 else 1)
    c.rect("li1", li[0], li[1], xv2 + 0.085, li[3])
    d.col_up(xv2, bv2, y5)
    # XSU gate VBN: its own pad, met1 down to the VBN strap
    gsu, = d.gates_in("VBN", 2)
    c.rect("poly", gsu[3][0], gsu[3][1], gsu[3][2], BAND[1])
    d.pad(gsu[1])
    d.to_strap("VBN", gsu[1], ROW_HI)
    # VBP from the NMOS side: S1's drain and XSU's drain rise in li1 to row 3, met1 to the strap
    # (XSU's drain takes its mcon on row 1, clear of XSU's own via onto VBN)
    for (x, bb), y in [(xb, ROW_LO) for xb in cols("VBP", 1)] + [(xb, row_y(1)) for xb in cols("VBP", 2)]:
        d.col_up(x, bb, y)
        d.to_strap("VBP", x, y)
    # PMOS gates (XPH, XPR) joined in the band; the pad on XPR's gate, li1 to XPR's drain (diode),
    # met1 up to the VBP strap
    gp = d.gates_of("VBP", "p")
    d.join_gates(gp)
    gpr = gp[-1]
    li = d.pad(gpr[1])
    (xpr, bpr), = [(x, bb) for n, x, bb, s, r in d.cols if n == "VBP" and r == "p"]
    c.rect("li1", li[0], li[1], xpr + 0.085, li[3])
    c.rect("li1", bpr[0], li[1], bpr[2], bpr[3])
    d.to_strap("VBP", gpr[1], ROW_HI)
    bias_strap(c, "VBN", B["vbn_y"])
    bias_strap(c, "VBP", B["vbp_y"])
    return c


# ---- 2. CMOS-to-FSCL input converter ------------------------------------------------------

def fscl_in_1(name):
    """CMOS-to-FSCL input converter: a CMOS inverter (A -> AB, rail to rail) at the left end; an
    FSCL gate whose pair, one finger a side (it is driven rail to rail, so one finger steers all
    of I1), is driven by AB and A: A = 1 pulls X_N down (X = 1).
    Strips: inverter | pair X |AB| S |A| X_N | tail | loads | PMOS sources.
    AB reaches its gate in poly along the band (a poly contact beside the inverter's drain);
    A: the pin is a pad on the pair's A gate; a met1 route on row 6 takes A from a second pad on
    that gate to the inverter's input pad."""
    assert F["nf_load"] == 1 and F["nf_src"] == 1, "pieces written for one load / source finger"
    from ug130.diff import tail_seq
    d = Mixed(name)
    xs = 0.72
    xd = snap(xs + SITE)
    d.nstrip(["X", ("AB", F["l_pair"]), "S", ("A", F["l_pair"]), "X_N"], F["w_pair"], align="X_N")
    d.nstrip(tail_seq(F["nf_tail"], F["l_tail"]), F["w_tail"])
    d.nstrip(["X_N", ("X_N", F["l_load"]), "VGND", ("X", F["l_load"]), "X"], F["w_load"])
    c = d.build([(["X", ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), "X_N"], F["w_src"])],
                x0=snap(xd + 0.72),
                pre=lambda c: inverter_stage(c, xs, 1, 0.74, 1.0, ROW_HI))
    li_a, xd2, _, _ = d.pre
    assert abs(xd2 - xd) < 1e-6
    d.track("S", row_y(1), d.ncols("S"))
    d.diode("X")
    d.diode("X_N")
    d.output_li("X", row_y(6))
    d.output_met1("X_N", row_y(7))
    # AB: poly contact 0.28 right of the inverter's drain column (li1 bridge), poly along the band
    # to the AB gate
    gab, = d.gates_of("AB")
    xp = snap(xd + 0.28)
    pad = c.polycon(xp, ROW_HI)[1]
    c.rect("li1", xd - 0.085, pad[1], pad[2], pad[3])
    p = gab[3]
    c.rect("poly", p[0], min(p[1], BAND[0]), p[2], max(p[3], BAND[1]))
    c.rect("poly", xp - 0.135, BAND[0], p[2], BAND[1])
    # A: the pin is a pad on the A gate on the pin grid, 0.48 left of the (grid-aligned) X_N riser,
    # with nothing above it; a second pad on the same gate takes the met1 route on row 6 to the
    # inverter's input pad
    ga = d.join("A")
    (xn, _), = [(x, b) for n, x, b, s, r in d.cols if n == "X_N" and s == 0]
    lo, hi = ga[0][3][0] + 0.135, ga[0][3][2] - 0.135
    xpin = snap(xn - SITE)
    assert lo - 1e-9 <= xpin <= hi + 1e-9, "A pin pad off the A gate"
    c.pin("A", "li1", d.pad(xpin))
    xa = snap(lo)
    assert xpin - xa >= 0.55 - 1e-9, "A route pad too near the A pin pad"
    d.pad(xa)
    y6 = row_y(6)
    for x in (xa, xs):
        mcon(c, x, ROW_HI)
        c.rect("met1", x - 0.07, ROW_HI, x + 0.07, y6)
    c.rect("met1", xs - 0.145, y6 - 0.115, xa + 0.145, y6 + 0.115)
    d.bias("VBN", "n")
    d.bias("VBP", "p")
    return c


# ---- 3. FSCL-to-CMOS restorer ------------------------------------------------------------

def fscl_out_1(name):
    """FSCL-to-CMOS restorer: differential amplifier (pair O |A| S |A_N| D on the FSCL tail at
    VBN, PMOS current mirror D |D| VPWR |D| O at the right end) and a CMOS inverter O -> Y at the
    left end.  O runs in met1 on row 7 (inverter input pad, pair column, mirror column); D in li1
    on row 6 (pair column to the mirror's diode column).  VBP passes through on its strap."""
    from ug130.diff import tail_seq
    d = Mixed(name)
    xs = 0.72
    xd = snap(xs + SITE)
    d.nstrip(["O", ("A", F["l_pair"]), "S", ("A_N", F["l_pair"]), "D"], F["w_pair"])
    d.nstrip(tail_seq(F["nf_tail"], F["l_tail"]), F["w_tail"])
    c = d.build([(["D", ("D", F["l_src"]), "VPWR", ("D", F["l_src"]), "O"], F["w_src"])],
                x0=snap(xd + 0.6),
                pre=lambda c: inverter_stage(c, xs, 1, 0.74, 1.0, ROW_HI))
    li_o, xd2, _, _ = d.pre
    assert abs(xd2 - xd) < 1e-6
    c.pin("Y", "li1", (xd - 0.085, row_y(1) - 0.085, xd + 0.085, row_y(7) + 0.085), ly=ROW_LO)
    d.track("S", row_y(1), d.ncols("S"))
    risers = [x for n, x, b, s, r in d.cols if n in ("O", "D") and s == 0]
    for net in ("A", "A_N"):
        g = d.join(net)
        xp = _grid_in(g[0][3][0] + 0.135, g[-1][3][2] - 0.135, avoid=risers)
        c.pin(net, "li1", d.pad(xp))
    y6, y7 = row_y(6), row_y(7)
    # O: met1 on row 7 from the inverter's input pad over the pair's O column to the mirror's O
    (xo, bo), = [(x, b) for n, x, b, s, r in d.cols if n == "O" and r == "n"]
    (xpo, bpo), = [(x, b) for n, x, b, s, r in d.cols if n == "O" and r == "p"]
    d.col_up(xo, bo, ROW_HI)
    for x in (xs, xo):
        mcon(c, x, ROW_HI)
        c.rect("met1", x - 0.07, ROW_HI, x + 0.07, y7)
    d.col_up(xpo, bpo, y7)
    mcon(c, xpo, y7)
    c.rect("met1", xs - 0.145, y7 - 0.115, xpo + 0.145, y7 + 0.115)
    # D: pair column up to row 6, li1 run to the mirror's diode column; mirror gates joined, pad
    # on the first gate, li1 to the diode column
    (xdn, bdn), = [(x, b) for n, x, b, s, r in d.cols if n == "D" and r == "n"]
    (xdp, bdp), = [(x, b) for n, x, b, s, r in d.cols if n == "D" and r == "p"]
    d.col_up(xdn, bdn, y6)
    d.li_run(xdn, xdp, y6)
    gp = d.gates_of("D", "p")
    d.join_gates(gp)
    li = d.pad(gp[0][1])
    c.rect("li1", xdp - 0.085, li[1], li[2], li[3])
    c.rect("li1", bdp[0], li[1], bdp[2], bdp[3])
    d.bias("VBN", "n")
    bias_strap(c, "VBP", B["vbp_y"])
    return c


# ---- 4. CVSL and DSLL: cross-coupled PMOS, NMOS pull-down strips -------------------------
# Every strip here has L = 0.15, so its column pitch (L + 0.33 = 0.48) is the pin-grid pitch:
# with one column aligned on the grid, every column is, and input pads land on column x.

def _cross_pmos(d, t, tn, tn_li_col=None):
    """The cross-coupled PMOS strip t |tn| VPWR |t| tn (already built as the last strip) wired:
    - gate tn (left): poly down past the band to ROW_LO and left to a pad 0.48 left of the strip;
      the pad's li joins the NMOS column tn_li_col (x, bar) of net tn (which rises to the band)
      in li1, or (tn_li_col None) an mcon and a met1 riser take it up to row 7 (net tn's met1);
    - gate t (right): pad at ROW_HI; met1 on row 5 from an mcon on t's drain column (extended
      down to row 5) to an mcon on the pad.
    The drains are reached by the caller (li1 run on row 6 onto t's column, met1 on row 7 onto
    tn's column)."""
    c = d.c
    (px, pb), = d.pcols(t)
    g_tn, = d.gates_of(tn, "p")
    g_t, = d.gates_of(t, "p")
    assert abs(g_tn[1] - px - 0.24) < 1e-6 and abs(g_t[1] - px - 0.72) < 1e-6, "PMOS strip t |tn| VPWR |t| tn"
    # gate tn: pad at (px - 0.48, ROW_LO)
    xq = snap(px - 0.48)
    p = g_tn[3]
    c.rect("poly", p[0], ROW_LO - 0.165, p[2], p[3])
    c.rect("poly", xq - 0.135, ROW_LO - 0.165, p[2], ROW_LO - 0.015)
    li = c.polycon(xq, ROW_LO)[1]
    if tn_li_col is not None:
        x, b = tn_li_col
        c.rect("li1", min(x - 0.085, li[0]), li[1], max(x + 0.085, li[2]), li[3])
    else:
        mcon(c, xq, ROW_LO)
        c.rect("met1", xq - 0.07, ROW_LO, xq + 0.07, row_y(7))
    # gate t: pad at ROW_HI on the gate, met1 on row 5 to t's drain column
    p = g_t[3]
    c.rect("poly", p[0], BAND[0], p[2], p[3])
    gx = g_t[1]
    c.polycon(gx, ROW_HI)
    mcon(c, gx, ROW_HI)
    y5 = row_y(5)
    d.col_up(px, pb, y5)
    mcon(c, px, y5)
    c.rect("met1", gx - 0.145, ROW_HI, gx + 0.145, y5)
    c.rect("met1", px - 0.145, y5 - 0.115, gx + 0.145, y5 + 0.115)


def _cvsl(name, strips, internal):
    """A CVSL cell: NMOS pull-down strips (seq, align net) left to right, the cross-coupled PMOS
    strip X |X_N| VPWR |X| X_N at the right end.  X: every NMOS X column rises in li1 to row 6,
    li1 run onto the PMOS X drain (the pin); X_N: every NMOS X_N column rises into the band, met1
    risers to row 7, met1 run onto the PMOS X_N drain (pin: a riser bar).  Internal nets of the
    tree: met1 tracks at the given pin rows over the NMOS row.  The last NMOS column must be
    X_N (it takes the gate X_N's pad in li1); the X_N pin lands on pin row 2 of the last strip's
    first column, clear of the internal tracks' met1 (which end at or before that strip's middle).  Inputs: every net of an NMOS gate, each on a
    contiguous run of gates, joined in the band with its pad (the pin) on a column x."""
    cv = SZ["cvsl"]
    assert cv["nf_pu"] == 1, "the cross-coupled PMOS strip is drawn for one finger a side"
    assert cv["l_pd"] == 0.15 and cv["l_pu"] == 0.15, "CVSL strips are drawn for L = 0.15 (grid pitch)"
    d = Mixed(name)
    for seq, align in strips:
        d.nstrip(seq, cv["w_pd"], align=align)
    L = cv["l_pu"]
    d.build([(["X", ("X_N", L), "VPWR", ("X", L), "X_N"], cv["w_pu"])])
    assert d.items[-1][1][-1] == "X_N"
    for net, y in internal:
        d.track(net, y, d.ncols(net))
    d.output_li("X", row_y(6))
    d.output_met1("X_N", row_y(7), pin_col=len(d.ncols("X_N")) - 2)
    _cross_pmos(d, "X", "X_N", tn_li_col=d.ncols("X_N")[-1])
    for net in sorted({g[0] for g in d.gates if g[5] == "n"}):
        d.input_pin(net)
    return d.c


def cvsl_inv_1(name):
    """CVSL inverter (thesis Fig. 2.8): X |A| VGND |A| X, X_N |A_N| VGND |A_N| X_N (cvsl.nf_pd = 2
    fingers a side), cross-coupled PMOS.  X = not A."""
    assert SZ["cvsl"]["nf_pd"] == 2, "cvsl_inv_1 is drawn for two pull-down fingers a side"
    L = SZ["cvsl"]["l_pd"]
    return _cvsl(name, [(["X", ("A", L), "VGND", ("A", L), "X"], "VGND"),
                        (["X_N", ("A_N", L), "VGND", ("A_N", L), "X_N"], "VGND")], [])


Q_Y = snap(row_y(2) + 0.025)


def cvsl_xor2_1(name):
    """CVSL xor2: bottom level A (node P), A_N (node Q); top level from P: B -> X, B_N -> X_N;
    from Q: B -> X_N, B_N -> X; two fingers per device.  Strips ordered so that each input's
    gates are contiguous (B: P->X, Q->X_N; B_N: Q->X, P->X_N) and the last column is X_N.
    P on met1 row 1, Q on a met1 track 0.025 above row 2 (Q_Y), so the two 0.23 tracks keep the
    relaxed met1 space (0.165)."""
    assert SZ["cvsl"]["nf_pd"] == 2, "cvsl_xor2_1 is drawn for two fingers per device"
    L = SZ["cvsl"]["l_pd"]
    two = lambda d, g, s: ([d, (g, L), s, (g, L), d], s)
    return _cvsl(name, [two("P", "A", "VGND"), two("Q", "A_N", "VGND"),
                        two("X", "B", "P"), two("X_N", "B", "Q"),
                        two("X", "B_N", "Q"), two("X_N", "B_N", "P")], [("P", row_y(1)), ("Q", Q_Y)])


def dsll_inv_1(name):
    """DSLL inverter (thesis Fig. 2.9): pull-downs VGND |A| X |A| VGND |A| X (dsll.nf_pd = 3),
    clamps X |VREF| U |VREF| X and X_N |VREF| U_N |VREF| X_N (nf_cl = 2, gate VREF), pull-downs
    X_N |A_N| VGND ..., cross-coupled PMOS U |U_N| VPWR |U| U_N.  X on met1 row 1 (S1 and the
    clamp's ends), X_N likewise; the pins are li1 bars of pull-down X / X_N columns on the pin
    grid, extended up to pin row 2 (clear of the row-1 met1).  U: the clamp's middle column rises in li1 to row 6, run onto the PMOS U drain; U_N:
    riser into the band, met1 to row 7, run onto the PMOS U_N drain.  VREF: the clamp gates
    joined in the band, pad at ROW_LO between the two clamp strips, met1 up to its own met2
    strap at template [bias] vref_y.  The reference generator is not in this cell."""
    ds = SZ["dsll"]
    assert (ds["nf_pd"], ds["nf_cl"], ds["nf_pu"]) == (3, 2, 1), "dsll_inv_1 is drawn for 3 / 2 / 1 fingers"
    assert ds["l_pd"] == ds["l_cl"] == ds["l_pu"] == 0.15, "DSLL strips are drawn for L = 0.15 (grid pitch)"
    L = 0.15
    d = Mixed(name)
    d.nstrip(["VGND", ("A", L), "X", ("A", L), "VGND", ("A", L), "X"], ds["w_pd"], align="X")
    d.nstrip(["X", ("VREF", L), "U", ("VREF", L), "X"], ds["w_cl"], align="X")
    d.nstrip(["X_N", ("VREF", L), "U_N", ("VREF", L), "X_N"], ds["w_cl"], align="X_N")
    d.nstrip(["X_N", ("A_N", L), "VGND", ("A_N", L), "X_N", ("A_N", L), "VGND"], ds["w_pd"], align="X_N")
    c = d.build([(["U", ("U_N", L), "VPWR", ("U", L), "U_N"], ds["w_pu"])])
    y1, y2 = row_y(1), row_y(2)
    for net in ("X", "X_N"):
        cols = d.ncols(net)
        d.track(net, y1, cols)
        # the pin: a pull-down column's bar up to pin row 2 (no met1 over it there)
        x, b = cols[0] if net == "X" else cols[-1]
        c.pin(net, "li1", d.col_up(x, b, y2), lx=x, ly=y2)
    # U: clamp middle column up to row 6, li1 run onto the PMOS U drain
    (xu, bu), = d.ncols("U")
    d.rise(xu, bu, row_y(6) + 0.085)
    (pu, pbu), = d.pcols("U")
    d.li_run(xu, pu, row_y(6))
    d.col_up(pu, pbu, row_y(6))
    # U_N: riser into the band, met1 to row 7, run onto the PMOS U_N drain
    (xun, bun), = d.ncols("U_N")
    d.rise(xun, bun, ROW_HI + 0.085)
    mcon(c, xun, ROW_HI)
    y7 = row_y(7)
    c.rect("met1", xun - 0.07, ROW_HI, xun + 0.07, y7)
    (pun, _), = d.pcols("U_N")
    mcon(c, pun, y7)
    xq = snap(pu - 0.48)
    c.rect("met1", xun - 0.145, y7 - 0.115, pun + 0.145, y7 + 0.115)
    _cross_pmos(d, "U", "U_N", tn_li_col=None)
    assert xq > d.ncols("X_N")[-1][0] + 0.3
    # VREF: both clamps' gates joined in the band; a poly stub down in the gap between the clamp
    # strips to a pad at ROW_LO; met1 up to the strap
    gv = d.join("VREF")
    xr_l = max(x for x, _ in d.ncols("X") if x < xun)
    xr_r = min(x for x, _ in d.ncols("X_N"))
    xv = snap((xr_l + xr_r) / 2)
    assert xr_r - xr_l >= 0.6 - 1e-9
    c.rect("poly", xv - 0.135, ROW_LO, xv + 0.135, BAND[1])
    c.polycon(xv, ROW_LO)
    mcon(c, xv, ROW_LO)
    yv = B["vref_y"]
    c.rect("met1", xv - 0.07, ROW_LO, xv + 0.07, yv)
    via(c, xv, yv)
    bias_strap(c, "VREF", yv)
    d.input_pin("A")
    d.input_pin("A_N")
    return c


# ---- 5. DSLL reference generator ----------------------------------------------------------

def dsll_vref_1(name):
    """DSLL VREF generator ([vref] of tech/sizing.toml, the clamp replica from [dsll]): one PMOS
    strip VGND |VGND| VM |VM| VPWR |VBP| VREF (the lower divider diode XDL, the upper XDU, the
    long-L source XS) from the left edge, the clamp replica VREF |VREF| VM |VREF| VREF (XR, two
    fingers) under the source's long gate.  Every gate has its own pad in the band, x-disjoint:
    XDL's pad joined in li1 to the VGND column (which runs down to the VGND rail), XDU's to the VM
    column (which runs down to met1 row 1, on to XR's middle column); XR's gates joined, the pad
    between them joined in li1 to XR's left VREF column (the right one on a met1 track at 0.95),
    mcon and met1 riser to the VREF strap; XS's gate: a poly stub down to its pad right of XR,
    met1 riser to the VBP strap.  The PMOS VREF column reaches the VREF strap through its own via.
    VBP (in) and VREF (out) on met2 straps at template [bias] vbp_y / vref_y."""
    from ug130.layout import Cell, strip
    v, ds = SZ["vref"], SZ["dsll"]
    assert (v["nf_div"], v["nf_src"], ds["nf_cl"]) == (1, 1, 2), "dsll_vref_1 is drawn for 1 / 1 / 2 fingers"
    assert v["w_div"] == v["w_src"], "XDL, XDU and XS share one PMOS strip"
    R = T["rules"]
    RX = T["relaxed"]
    edge = R["licon"] / 2 + R["licon_diff_enc"] + T["implant"]["diff_edge_inset"]
    half = R["licon"] / 2
    ph = half + R["licon_poly_enc"]                     # poly pad half width
    x0 = snap(edge)
    sp = ["VGND", ("VGND", v["l_div"]), "VM", ("VM", v["l_div"]), "VPWR", ("VBP", v["l_src"]), "VREF"]
    from ug130.diff import span
    pw = span(sp)
    c = Cell(name, math.ceil((x0 + pw + edge) / SITE - 1e-9))
    yp = snap(T["cell"]["height"] - INSET - v["w_div"])
    pc, pg = strip(c, x0, yp, v["w_div"], sp)
    P = {n: (x, b) for n, x, b in pc}
    G = {n: (x, L, p) for n, x, L, p in pg}
    # XR under XS's gate, its left gate at the relaxed poly space from XDU's gate
    gvm = G["VM"][2]
    lc = ds["l_cl"]
    xn = snap(gvm[2] + RX["poly_space"] + R["licon"] / 2 + 0.08)
    sn = ["VREF", ("VREF", lc), "VM", ("VREF", lc), "VREF"]
    nc, ng = strip(c, xn, INSET, ds["w_cl"], sn)
    # rails
    (xg, bg), (xv, bv) = P["VGND"], P["VPWR"]
    c.rect("li1", bg[0], 0, bg[2], bg[3])
    c.rect("li1", bv[0], bv[1], bv[2], T["cell"]["height"])
    # PMOS gates VGND (XDL) and VM (XDU): poly down to the band, pad on the gate, li1 to the column
    for net in ("VGND", "VM"):
        gx, L, p = G[net]
        c.rect("poly", p[0], BAND[0], p[2], p[3])
        li = c.polycon(gx, ROW_HI)[1]
        x, b = P[net]
        c.rect("li1", min(li[0], b[0]), li[1], max(li[2], b[2]), li[3])
    # VGND column down to the rail; VM column down to met1 row 1, on to XR's middle column
    y1 = row_y(1)
    c.rect("li1", bg[0], 0, bg[2], bg[3])
    xm, bm = P["VM"]
    c.rect("li1", bm[0], y1 - 0.085, bm[2], bm[3])
    (xnm, bnm), = [(x, b) for n, x, b in nc if n == "VM"]
    for x, b in ((xm, bm), (xnm, bnm)):
        c.rect("li1", b[0], min(b[1], y1 - 0.085), b[2], max(b[3], y1 + 0.085))
        mcon(c, x, y1)
    c.rect("met1", xm - 0.145, y1 - 0.115, xnm + 0.145, y1 + 0.115)
    # XR: gates joined in the band, pad on the middle column's x, li1 to the left VREF column
    ps = [g[3] for g in ng]
    for p in ps:
        c.rect("poly", p[0], p[1], p[2], BAND[1])
    c.rect("poly", ps[0][0], BAND[0], ps[-1][2], BAND[1])
    two = 2 * R["licon"] + R["licon_space"] + 2 * R["licon_poly_enc"]      # poly width of a 2-licon pad
    n2 = 2 if ps[-1][2] - ps[0][0] >= two - 1e-9 else 1
    li = c.polycon(xnm, ROW_HI, n=n2)[1]
    vr = [(x, b) for n, x, b in nc if n == "VREF"]
    (xa, ba), (xb, bb) = vr
    c.rect("li1", ba[0], ba[1], ba[2], li[3])
    c.rect("li1", ba[0], li[1], li[2], li[3])
    # both VREF columns on a met1 track at 0.95 (above row 1's VM)
    yt = 0.95
    for x, b in vr:
        c.rect("li1", b[0], b[1], b[2], max(b[3], yt + 0.085))
        mcon(c, x, yt)
    c.rect("met1", xa - 0.145, yt - 0.115, xb + 0.145, yt + 0.115)
    # VREF to its strap: from XR's pad (mcon, met1 riser, via) and from the PMOS VREF column
    yv = B["vref_y"]
    mcon(c, xnm, ROW_HI)
    c.rect("met1", xnm - 0.07, ROW_HI, xnm + 0.07, yv)
    via(c, xnm, yv)
    xr, br = P["VREF"]
    ym = snap(br[1] + half)            # mcon at the foot of the column's li1 bar: its met1 keeps
                                       # the relaxed met1 space from the VPWR rail
    mcon(c, xr, ym)
    c.rect("met1", xr - 0.07, yv, xr + 0.07, ym)
    via(c, xr, yv)
    # XS's gate: a poly stub down to a pad at the relaxed poly space right of XR's join
    gx, L, p = G["VBP"]
    ph2 = two / 2                                       # two licons on the long gate's stub
    xs = snap(ps[-1][2] + RX["poly_space"] + ph2)
    assert p[0] + ph2 <= xs <= p[2] - ph2, "the VBP pad is off XS's gate"
    c.rect("poly", xs - ph2, BAND[0], xs + ph2, p[3])
    c.polycon(xs, ROW_HI, n=2)
    mcon(c, xs, ROW_HI)
    yb = B["vbp_y"]
    c.rect("met1", xs - 0.07, ROW_HI, xs + 0.07, yb)
    via(c, xs, yb)
    bias_strap(c, "VBP", yb)
    bias_strap(c, "VREF", yv)
    return c
