"""Generator input for the FSCL family, from the pieces in ug130.layout (strip, mcon, via,
bias_strap, polycon).  Device sizes come from tech/sizing.toml; nothing is retyped here."""
import math
import tomllib

from ug130.layout import Cell, bias_strap, mcon, strip, via
from ug130.template import HEIGHT, SITE, TECH, T, snap

SZ = tomllib.load(open(TECH / "sizing.toml", "rb"))
F = SZ["fscl"]
R = T["rules"]
ROW_LO, ROW_HI = T["npc"]["poly_contact_rows"]
PG = T["pin_grid"]
B = T["bias"]
GAP = 0.6            # contact centre to contact centre across a diffusion break (0.31 relaxed diff)
N_Y0 = 0.305         # NMOS strips start here: two licons fit in W >= 0.63 with li1 clear of VGND


def grid_x_near(x, lo, hi):
    """A pin-grid x within [lo, hi] nearest to x, or None."""
    best = None
    i0 = math.floor((lo - PG["x_offset"]) / PG["x_pitch"])
    for i in range(i0, i0 + 100):
        gx = round(PG["x_offset"] + i * PG["x_pitch"], 4)
        if gx > hi + 1e-9:
            break
        if gx >= lo - 1e-9 and (best is None or abs(gx - x) < abs(best - x)):
            best = gx
    return best


def gate_join(c, gates, y0, y1):
    """Join gate polys of one net with a poly bar in the band from y0 to y1."""
    xs = [g[3] for g in gates]
    for g in xs:       # N gates rise / P gates fall into the band
        c.rect("poly", g[0], min(g[1], y0), g[2], max(g[3], y1))
    c.rect("poly", min(g[0] for g in xs), y0, max(g[2] for g in xs), y1)


def input_pad(c, name, gates, keep_out):
    """Poly contact on the join of `gates` at ROW_HI on a pin-grid x, li1 pad = pin.
    keep_out: x centres of li1 bars crossing the band (the pad stays 0.37 away)."""
    lo = min(g[1] for g in gates)
    hi = max(g[1] for g in gates)
    best = None
    i0 = math.floor((lo - 1.0 - PG["x_offset"]) / PG["x_pitch"])
    for i in range(i0, i0 + 50):
        gx = round(PG["x_offset"] + i * PG["x_pitch"], 4)
        if gx > hi + 0.5:
            break
        on_poly = any(g[3][0] + 0.135 <= gx + 1e-9 and gx <= g[3][2] - 0.135 + 1e-9 for g in gates) or \
            (lo <= gx <= hi)
        clear = all(abs(gx - k) >= 0.37 - 1e-9 for k in keep_out)
        if on_poly and clear:
            best = gx
            break
    if best is None:
        raise ValueError(f"{c.name}: no pin-grid x for input {name} between {lo} and {hi}")
    pad, li = c.polycon(best, ROW_HI)
    c.pin(name, "li1", li)
    return best


def fscl_buf_1(name):
    """FSCL buffer/inverter (thesis Fig. 2.1/2.2): X = A, X_N = not A.
    NMOS row, left to right: tail (VBN), pair (A, A_N), diode loads; PMOS sources at the right."""
    wt, lt, nt = F["w_tail"], F["l_tail"], F["nf_tail"]
    wp, lp, npair = F["w_pair"], F["l_pair"], F["nf_pair"]
    wl, ll = F["w_load"], F["l_load"]
    ws, ls = F["w_src"], F["l_src"]
    assert npair == 2 and F["nf_load"] == 1 and F["nf_src"] == 1, "layout written for 2 pair fingers"
    # tail: VGND |VBN| S |VBN| VGND ... ending on S
    tail = []
    for j in range(nt + 1):        # columns alternate VGND / S and the last one is S
        tail.append("S" if (nt - j) % 2 == 0 else "VGND")
        if j < nt:
            tail.append(("VBN", lt))
    pair = ["S", ("A", lp), "X_N", ("A", lp), "S", ("A_N", lp), "X", ("A_N", lp), "S"]
    load = ["X_N", ("X_N", ll), "VGND", ("X", ll), "X"]
    src = ["X", ("VBP", ls), "VPWR", ("VBP", ls), "X_N"]

    def span(seq):
        return sum(it[1] + 0.33 for it in seq if isinstance(it, tuple))

    x = 0.72
    xt = x
    xp = snap(xt + span(tail) + GAP)
    # the pair's X_N column (the X_N pin) on the pin grid
    xg = xp + span(pair[:3])
    k = math.ceil((xg - PG["x_offset"]) / PG["x_pitch"] - 1e-9)
    xp = snap(xp + PG["x_offset"] + k * PG["x_pitch"] - xg)
    xl = snap(xp + span(pair) + GAP)
    xs = snap(xl + span(load) + GAP + 0.24)
    width = xs + span(src) + 0.085 + 0.06 + 0.155
    c = Cell(name, math.ceil(width / SITE - 1e-9))

    tcols, tgates = strip(c, xt, 0.255, wt, tail)
    pcols, pgates = strip(c, xp, N_Y0, wp, pair)
    lcols, lgates = strip(c, xl, 0.255, wl, load)
    scols, sgates = strip(c, xs, HEIGHT - 0.255 - ws, ws, src)

    def cols(net, *groups):
        return [(x, bar) for g in groups for (n, x, bar) in g if n == net]

    # rails
    for x, b in cols("VGND", tcols, pcols, lcols):
        c.rect("li1", b[0], 0, b[2], b[3])
    for x, b in cols("VPWR", scols):
        c.rect("li1", b[0], b[1], b[2], HEIGHT)

    # S: met1 track over the NMOS row (y = first pin row)
    ys = PG["y_offset"] + PG["y_pitch"]
    sx = cols("S", tcols, pcols)
    for x, b in sx:
        mcon(c, x, ys)
    c.rect("met1", sx[0][0] - 0.145, ys - 0.115, sx[-1][0] + 0.145, ys + 0.115)

    # gates: joins in the band, input pads at ROW_HI
    band = (ROW_HI - 0.165, ROW_HI + 0.165)
    bar_x = [x for x, _ in cols("X", pcols, lcols) + cols("X_N", pcols, lcols)]
    for net in ("A", "A_N"):
        g = [gg for gg in pgates if gg[0] == net]
        gate_join(c, g, *band)
        input_pad(c, net, g, bar_x)
    # tail gates to VBN strap (met2) through a pad, mcon, met1 and via
    g = [gg for gg in tgates]
    gate_join(c, g, *band)
    gx = g[len(g) // 2][1]
    c.polycon(gx, ROW_HI)
    mcon(c, gx, ROW_HI)
    c.rect("met1", gx - 0.07, B["vbn_y"], gx + 0.07, ROW_HI)
    via(c, gx, B["vbn_y"])
    bias_strap(c, "VBN", B["vbn_y"])
    # PMOS source gates to VBP strap
    g = [gg for gg in sgates]
    gate_join(c, g, *band)
    gx = snap((g[0][1] + g[-1][1]) / 2)
    c.polycon(gx, ROW_HI)
    mcon(c, gx, ROW_HI)
    c.rect("met1", gx - 0.07, ROW_HI, gx + 0.07, B["vbp_y"])
    via(c, gx, B["vbp_y"])
    bias_strap(c, "VBP", B["vbp_y"])

    # diode loads: gate pad joined in li1 to its own drain column
    for net in ("X", "X_N"):
        gg = [x for x in lgates if x[0] == net][0]
        gate_join(c, [gg], *band)
        nlc = 2 if gg[2] >= 2 * R["licon"] + R["licon_space"] + 2 * R["licon_poly_enc"] else 1
        pad, li = c.polycon(gg[1], ROW_HI, n=nlc)     # two licons on a wide load gate
        dx = [x for x, _ in cols(net, lcols)][0]
        c.rect("li1", min(li[0], dx - 0.085), li[1], max(li[2], dx + 0.085), li[3])

    # X: li1 bars up through the band to a li1 run at y_x over the (empty) PMOS area
    y_x = round(PG["y_offset"] + 6 * PG["y_pitch"], 4)   # 2.405: clear of the band pads
    xs_x = [x for x, _ in cols("X", pcols, lcols)]
    for x, b in cols("X", pcols, lcols):
        c.rect("li1", b[0], b[1], b[2], y_x + 0.085)
    px = cols("X", scols)[0]
    c.rect("li1", min(xs_x) - 0.085, y_x - 0.085, px[0] + 0.085, y_x + 0.085)
    c.rect("li1", px[1][0], y_x - 0.085, px[1][2], px[1][3])
    c.pin("X", "li1", (min(xs_x) - 0.085, y_x - 0.085, px[0] + 0.085, y_x + 0.085),
          lx=grid_x_near(min(xs_x), min(xs_x), px[0]), ly=y_x)
    # X_N: li1 bars into the band, mcon, met1 up to a met1 run at y_xn, mcon onto the PMOS bar
    y_xn = round(PG["y_offset"] + 7 * PG["y_pitch"], 4)  # 2.775
    for x, b in cols("X_N", pcols, lcols):
        c.rect("li1", b[0], b[1], b[2], ROW_HI + 0.085)
        mcon(c, x, ROW_HI)
        c.rect("met1", x - 0.07, ROW_HI, x + 0.07, y_xn)
    pxn = cols("X_N", scols)[0]
    mcon(c, pxn[0], y_xn)
    xn = [x for x, _ in cols("X_N", pcols, lcols)] + [pxn[0]]
    c.rect("met1", min(xn) - 0.145, y_xn - 0.115, max(xn) + 0.145, y_xn + 0.115)
    # X_N pin: li1 over the pair's X_N column, on a grid row below the band
    xnp = cols("X_N", pcols)[0]
    c.pin("X_N", "li1", (xnp[1][0], xnp[1][1], xnp[1][2], ROW_HI + 0.085),
          ly=round(PG["y_offset"] + 2 * PG["y_pitch"], 4))
    return c
