"""Generator input for the series-gated FSCL logic cells (thesis Section 2.2): and2, or2, mux2,
latch.  Built with ug130.diff.Diff from the pieces in ug130.layout, like cells/layout/fscl.py.
Device sizes come from tech/sizing.toml: tail, loads and sources [fscl], both pair levels
[fscl_logic] (shorter L for headroom of the stack, see reports/cells_dc_logic.md).

Strip order: tail | (upper pair) | lower pair | upper pair | loads;
every pair strip has its source columns on the pin grid (column pitch = 0.48 at L = 0.15).  Routing on the Diff
resources: the tail node on the met1 track y = 0.555 (row 1), the lower pair's drains into the
upper pairs on the met1 track y = 0.925 (row 2); X on li1 at row 6, X_N on met1 at row 7.

mux2 and latch (one pair finger a side, [fscl_mux2] / [fscl_latch]; two fingers do not fit the
template's 31 sites): see _two_level() below."""


from ug130.diff import F, ROW_HI, SZ, Diff, pair_seq, row_y, tail_seq
from ug130.layout import mcon
from ug130.template import T

G = SZ["fscl_logic"]
M1W = 0.14             # met1.1 minimum width


class LDiff(Diff):
    """Diff with thin met1 tracks (two tracks overlapping in x keep the relaxed met1 space)."""

    def track(self, net, y, xs_bars):
        """met1 track at y joining li1 bars: like Diff.track, but the wire between the mcon
        landings is the minimum met1 width (0.14), so two tracks on rows 1 and 2 that overlap
        in x keep the relaxed met1 space (landings 0.23 tall sit on different columns)."""
        c = self.c
        for x, b in xs_bars:
            if b[1] > y - 0.085 or b[3] < y + 0.085:
                c.rect("li1", b[0], min(b[1], y - 0.085), b[2], max(b[3], y + 0.085))
            mcon(c, x, y)
        xs = [x for x, _ in xs_bars]
        c.rect("met1", min(xs), y - M1W / 2, max(xs), y + M1W / 2)


def _check():
    assert F["nf_load"] == 1 and F["nf_src"] == 1 and G["nf_pair"] == 2, \
        "tech/sizing.toml: fscl_logic pieces are written for 2 pair fingers, 1 load / source finger"


def _strips(d, tail, pairs, outs=("X", "X_N")):
    """tail node name, pairs = [(seq args, align net or None)], outputs (true, complement)."""
    o, on = outs
    d.nstrip(tail_seq(F["nf_tail"], F["l_tail"], tail), F["w_tail"])
    for args, align in pairs:
        d.nstrip(pair_seq(*args, G["l_pair"]), G["w_pair"], align=align or args[0])
    d.nstrip([on, (on, F["l_load"]), "VGND", (o, F["l_load"]), o], F["w_load"])
    d.build([([o, ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), on], F["w_src"])])


def _finish(d, tracks, inputs, outs=("X", "X_N")):
    o, on = outs
    for net, j in tracks:
        d.track(net, row_y(j), d.ncols(net))
    d.diode(o)
    d.diode(on)
    d.output_li(o, row_y(6))
    d.output_met1(on, row_y(7))
    for i in inputs:
        d.input_pin(i)
    d.bias("VBN", "n")
    d.bias("VBP", "p")
    return d.c


def fscl_and2_1(name):
    """FSCL AND/NAND (thesis Fig. 2.5): B steers I1 into the A pair (T) or out of X."""
    _check()
    d = LDiff(name)
    _strips(d, "S", [(("S", "B", "T", "B_N", "X"), None), (("T", "A", "X_N", "A_N", "X"), None)])
    return _finish(d, [("S", 1), ("T", 2)], ["A", "A_N", "B", "B_N"])


def fscl_or2_1(name):
    """FSCL OR/NOR (thesis Fig. 2.6): B steers I1 out of X_N or (B_N) into the A pair (T)."""
    _check()
    d = LDiff(name)
    _strips(d, "S", [(("S", "B", "X_N", "B_N", "T"), None), (("T", "A", "X_N", "A_N", "X"), None)])
    return _finish(d, [("S", 1), ("T", 2)], ["A", "A_N", "B", "B_N"])


# ---- one-finger cells (mux2, latch) -------------------------------------------------------
# Three pair strips of [fscl_logic]'s two fingers a side do not fit the template's 31 sites;
# mux2 and latch use one finger a side ([fscl_mux2], [fscl_latch]).  With one finger a side a
# contact column between gates of two different inputs can hold no pad (0.03 poly space at
# L = 0.15), and an output column rises through the band.  So each upper level is drawn as two
# strips per output node, each gate between a tail-side node (never an output) at the strip's
# end and an output column in the middle:
#
#     [T1 |S| ST |S_N| T0]   [T0 |a0| O_N |a1| T1]   [T0 |a0_n| O |a1_n| T1]
#
# every input pad sits over its own strip-end column (on the pin grid: each strip is aligned on
# its first column, span 0.96 = 2 pitches), 0.48 from the middle riser.


def _one_finger(sec, name):
    g = SZ[sec]
    assert F["nf_load"] == 1 and F["nf_src"] == 1 and g["nf_pair"] == 1, \
        f"tech/sizing.toml: {name} is written for one pair finger a side ([{sec}] nf_pair = 1)"
    return g["w_pair"], g["l_pair"]


def _two_level(name, sec, lower, upper0, upper1, outs):
    """lower = (g, g_n): g steers the tail node ST into T1, g_n into T0.
    upper0 = (a0, a1): a0 (on T0) and a1 (on T1) steer out of outs[1] (the complement).
    upper1 = (a0_n, a1_n): likewise out of outs[0].
    A gate named "<output>.hold" (the latch's hold pair: gate O out of O_N, gate O_N out of O;
    named apart from the loads' diode gates, which are joined on their own) gets a pad but no pin: gate O's pad rises in li1 to the O run on li1 at row 6
    (extended left to it), gate O_N's pad takes an mcon and a met1 riser to the O_N run on met1
    at row 7.  Those pads are placed first and then count as risers for the input pads."""
    w, L = _one_finger(sec, name)
    o, on = outs
    d = LDiff(name)
    d.nstrip(tail_seq(F["nf_tail"], F["l_tail"], "ST"), F["w_tail"])
    d.nstrip(["T1", (lower[0], L), "ST", (lower[1], L), "T0"], w, align="T1")
    d.nstrip(["T0", (upper0[0], L), on, (upper0[1], L), "T1"], w, align="T0")
    d.nstrip(["T0", (upper1[0], L), o, (upper1[1], L), "T1"], w, align="T0")
    d.nstrip([on, (on, F["l_load"]), "VGND", (o, F["l_load"]), o], F["w_load"])
    d.build([([o, ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), on], F["w_src"])])
    d.track("ST", row_y(1), d.ncols("ST"))
    d.track("T0", row_y(1), d.ncols("T0"))
    d.track("T1", row_y(2), d.ncols("T1"))
    d.diode(o)
    d.diode(on)
    d.output_li(o, row_y(6))
    d.output_met1(on, row_y(7))
    d.bias("VBN", "n")
    d.bias("VBP", "p")
    ins = list(dict.fromkeys([lower[0], lower[1], *upper0, *upper1]))
    for i in ins:
        d.join(i)
    y6, y7 = row_y(6), row_y(7)
    hold = [i for i in ins if i.endswith(".hold")]
    assert all(i[:-5] in outs for i in hold), f"{name}: a .hold gate must be named after an output"
    for i in hold:
        gx, li = d.input_pin(i, pin=False)
        d._risers = d.riser_x() + [gx]
        if i[:-5] == o:          # li1 up to the o run at row 6, the run carried left to it
            run_x = min(x for x, _ in d.ncols(o))
            d.c.rect("li1", li[0], li[1], li[2], y6 + 0.085)
            d.c.rect("li1", min(gx, run_x) - 0.085, y6 - 0.085, max(gx, run_x) + 0.085, y6 + 0.085)
        else:               # mcon + met1 riser to the on run at row 7, the run carried to it
            mcon(d.c, gx, ROW_HI)
            d.c.rect("met1", gx - 0.07, ROW_HI, gx + 0.07, y7)
            run_x = min(x for x, _ in d.ncols(on))
            d.c.rect("met1", min(gx, run_x) - 0.145, y7 - 0.115, max(gx, run_x) + 0.145, y7 + 0.115)
    for i in [i for i in ins if i not in hold]:
        d.input_pin(i)
    return d.c


def fscl_mux2_1(name):
    """FSCL 2:1 mux (thesis Fig. 2.4): X = S ? A1 : A0.  S steers I1 into the A1 pair (T1),
    S_N into the A0 pair (T0); the selected pair steers it out of X_N (input high) or X."""
    return _two_level(name, "fscl_mux2", ("S", "S_N"), ("A0", "A1"), ("A0_N", "A1_N"), ("X", "X_N"))


def fscl_latch_1(name):
    """FSCL D latch (thesis Fig. 2.7), transparent while CLK = 1: CLK steers I1 into the data
    pair (T1: D out of Q_N, D_N out of Q), CLK_N into the cross-coupled hold pair (T0: gate Q out
    of Q_N, gate Q_N out of Q)."""
    return _two_level(name, "fscl_latch", ("CLK", "CLK_N"), ("Q.hold", "D"), ("Q_N.hold", "D_N"),
                      ("Q", "Q_N"))
