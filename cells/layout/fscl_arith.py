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
from ug130.template import LAYERS, T

G = SZ["fscl_arith"]
R = T["rules"]
RX = T["relaxed"]
PAD_POLY = R["licon"] / 2 + R["licon_poly_enc"]      # poly pad half width
PAD_LI = R["licon"] / 2                               # li pad half width
REACH = 1.0                                           # how far a join may run past its gates
TRACK2_Y = 0.95       # second met1 track: 0.555 + 0.23 + 0.165 (relaxed met1 space)


class ADiff(Diff):
    def _band(self, layer, y0, y1):
        l, dt = LAYERS[layer]
        out = []
        for p in self.c.cell.polygons:
            if p.layer == l and p.datatype == dt:
                (a, b), (c, d) = p.bounding_box()
                if b < y1 and d > y0:
                    out.append((a, c))
        return out

    def track2(self, net):
        self.track(net, TRACK2_Y, self.ncols(net))

    def input_pins(self, nets):
        """All joins first (so every pad sees every other input's poly in the band), then pads."""
        for n in nets:
            self.join(n)
        return [self.input_pin(n) for n in nets]

    def input_pin(self, net):
        gs = self.join(net)
        jl, jr = min(g[3][0] for g in gs), max(g[3][2] for g in gs)
        poly = [(a, b) for a, b in self._band("poly", BAND[0], BAND[1])
                if not (a >= jl - 1e-6 and b <= jr + 1e-6)]
        li = self._band("li1", ROW_HI - 0.175 - RX["li1_space"], ROW_HI + 0.175 + RX["li1_space"])
        mid = (jl + jr) / 2
        i = math.floor((jl - REACH - PG["x_offset"]) / PG["x_pitch"])
        cands = []
        while grid_x(i) <= jr + REACH:
            cands.append(grid_x(i))
            i += 1
        for gx in sorted(cands, key=lambda x: abs(x - mid)):
            el, er = min(jl, gx - PAD_POLY), max(jr, gx + PAD_POLY)
            if any(b > el - RX["poly_space"] + 1e-6 and a < er + RX["poly_space"] - 1e-6 for a, b in poly):
                continue
            if any(b > gx - PAD_LI - RX["li1_space"] + 1e-6 and a < gx + PAD_LI + RX["li1_space"] - 1e-6
                   for a, b in li):
                continue
            if any(abs(gx - k) < 0.37 - 1e-9 for k in self.riser_x()):
                continue
            self.c.rect("poly", el, BAND[0], er, BAND[1])
            _, lirect = self.c.polycon(gx, ROW_HI)
            self.c.pin(net, "li1", lirect)
            return gx
        raise ValueError(f"{self.name}: no pin-grid x for input {net} within {REACH} um of [{jl}, {jr}]")


def xor_level(d, s1, s0, g, g_n, d1, d2, w, L, align=None):
    """XOR-type level: s1 -g-> d1, s1 -g_n-> d2, s0 -g-> d2, s0 -g_n-> d1, one finger each,
    in three strips with the gates of g, then g_n, contiguous."""
    d.nstrip([s1, (g, L), d1], w, align=align or s1)
    d.nstrip([d2, (g, L), s0, (g_n, L), d1], w)
    d.nstrip([d2, (g_n, L), s1], w, align=align or s1)


def _loads_sources(d, o, on):
    d.nstrip([on, (on, F["l_load"]), "VGND", (o, F["l_load"]), o], F["w_load"], align=on)
    d.build([o, ("VBP", F["l_src"]), "VPWR", ("VBP", F["l_src"]), on], F["w_src"])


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
