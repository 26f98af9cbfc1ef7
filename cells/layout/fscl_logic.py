"""Generator input for the series-gated FSCL logic cells (thesis Section 2.2): and2, or2, mux2,
latch.  Built with ug130.diff.Diff from the pieces in ug130.layout, like cells/layout/fscl.py.
Device sizes come from tech/sizing.toml: tail, loads and sources [fscl], both pair levels
[fscl_logic] (shorter L for headroom of the stack, see reports/cells_dc_logic.md).

Strip order: tail | (upper pair) | lower pair | upper pair | loads;
every pair strip has its source columns on the pin grid (column pitch = 0.48 at L = 0.15).  Routing on the Diff
resources: the tail node on the met1 track y = 0.555 (row 1), the lower pair's drains into the
upper pairs on the met1 track y = 0.925 (row 2); X on li1 at row 6, X_N on met1 at row 7."""
import math

import gdstk

from ug130.diff import BAND, F, PG, ROW_HI, SZ, Diff, grid_x, pair_seq, row_y, tail_seq
from ug130.layout import mcon
from ug130.template import LAYERS, T

G = SZ["fscl_logic"]
RX = T["relaxed"]
M1W = 0.14             # met1.1 minimum width
PAD_HALF = (T["rules"]["licon"] / 2 + T["rules"]["licon_poly_enc"],   # poly pad half width
            T["rules"]["licon"] / 2)                                   # li pad half width
REACH = 1.0          # how far a poly join may be carried past its outer gates to a pad


class LDiff(Diff):
    """Diff whose input pad may sit beyond the outer gates of its join: with the short pair L of
    [fscl_logic] the pin-grid x between two gates of one input is never 0.37 from the riser
    between them.  The join is extended in the band to the nearest pin-grid x whose pad keeps the
    relaxed poly space from every other poly and the relaxed li1 space from every li1 shape in
    the band (read back from the cell's geometry, not assumed)."""

    def _band_shapes(self, layer, y0, y1):
        l, dt = LAYERS[layer]
        out = []
        for p in self.c.cell.polygons:
            if p.layer == l and p.datatype == dt:
                (a, b), (c, d) = p.bounding_box()
                if b < y1 and d > y0:
                    out.append((a, c))
        return out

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

    def input_pin(self, net):
        gs = self.join(net)
        jl, jr = min(g[3][0] for g in gs), max(g[3][2] for g in gs)
        poly = [(a, b) for a, b in self._band_shapes("poly", BAND[0], BAND[1])
                if not (a >= jl - 1e-6 and b <= jr + 1e-6)]
        li = self._band_shapes("li1", ROW_HI - 0.175 - RX["li1_space"], ROW_HI + 0.175 + RX["li1_space"])
        ph, lh = PAD_HALF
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
            self.c.pin(net, "li1", lirect)
            return gx
        raise ValueError(f"{self.name}: no pin-grid x for input {net} within {REACH} um of [{jl}, {jr}]")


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
    d.build([o, ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), on], F["w_src"])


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
