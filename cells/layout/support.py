"""Generator input for the plain support cells (CMOS inverter/buffer, ties, tap, fill, decap).
Each function takes a cell name and returns a ug130.layout.Cell.  Sizes here are the layout
generator's inputs; the hand-written schematics in cells/spice/ are the LVS reference."""
from ug130.layout import Cell, inverter_stage
from ug130.template import HEIGHT, SITE, T

ROW_LO, ROW_HI = T["npc"]["poly_contact_rows"]
PG = T["pin_grid"]


def grid_y(j):
    return round(PG["y_offset"] + j * PG["y_pitch"], 4)


def _inv(name, nf, sites, wn=0.74, wp=1.0):
    c = Cell(name, sites)
    li_a, xd, _, _ = inverter_stage(c, 0.72, nf, wn, wp, ROW_HI)
    c.pin("A", "li1", li_a)
    c.pin("Y", "li1", (xd - 0.085, grid_y(1) - 0.085, xd + 0.085, grid_y(7) + 0.085), ly=ROW_LO)
    return c


def cmos_inv_1(name):
    return _inv(name, 1, 4)


def cmos_inv_2(name):
    return _inv(name, 2, 5)


def _buf(name, nf2, sites):
    c = Cell(name, sites)
    li_a, xd1, _, _ = inverter_stage(c, 0.72, 1, 0.74, 1.0, ROW_HI)
    xs2 = xd1 + 2 * SITE          # next source on the pin grid: its drain is too
    li_b, xd2, _, _ = inverter_stage(c, xs2, nf2, 0.74, 1.0, ROW_HI)
    # n1: first drain to the second stage's input pad, on the upper band row
    c.rect("li1", xd1 - 0.085, li_b[1], li_b[2], li_b[3])
    c.pin("A", "li1", li_a)
    c.pin("X", "li1", (xd2 - 0.085, grid_y(1) - 0.085, xd2 + 0.085, grid_y(7) + 0.085), ly=ROW_LO)
    return c


def cmos_buf_1(name):
    return _buf(name, 1, 7)


def cmos_buf_2(name):
    return _buf(name, 2, 8)


def _tie(name, high):
    """tiehi: NMOS diode pulls an internal node low, it turns the PMOS on: HI.
    tielo: PMOS diode holds an internal node high, it turns the NMOS on: LO."""
    c = Cell(name, 4)
    xs, wn, wp = 0.72, 0.74, 1.0
    inset = T["cell"]["diff_rail_inset"]
    cols = [("c", xs), ("g", xs + SITE / 2), ("c", xs + SITE)]
    nb, ng = c.mos(inset, wn, cols)
    pb, pg = c.mos(HEIGHT - inset - wp, wp, cols)
    xd = xs + SITE
    c.rect("li1", nb[xs][0], 0, nb[xs][2], nb[xs][3])
    c.rect("li1", pb[xs][0], pb[xs][1], pb[xs][2], HEIGHT)
    c.rect("poly", ng[0][0], ng[0][1], ng[0][2], pg[0][3])
    row = ROW_HI  # above the NMOS source bar by >= 0.2 (relaxed li1)
    pad, li = c.polycon(xs, row)
    c.rect("poly", pad[0], pad[1], ng[0][2], pad[3])
    if high:   # gate = N drain (internal), P drain = HI
        c.rect("li1", li[0], li[1], nb[xd][2], li[3])
        c.rect("li1", nb[xd][0], nb[xd][1], nb[xd][2], li[3])
        c.pin("HI", "li1", (xd - 0.085, pb[xd][1], xd + 0.085, pb[xd][3]), ly=grid_y(7))
    else:      # gate = P drain (internal), N drain = LO
        c.rect("li1", li[0], li[1], pb[xd][2], li[3])
        c.rect("li1", pb[xd][0], li[1], pb[xd][2], pb[xd][3])
        c.pin("LO", "li1", (xd - 0.085, nb[xd][1], xd + 0.085, nb[xd][3]), ly=grid_y(1))
    return c


def cmos_tiehi_1(name):
    return _tie(name, True)


def cmos_tielo_1(name):
    return _tie(name, False)


def tap_1(name):
    """Well and substrate tap: ptap under VGND (psdm), ntap under VPWR (nsdm), in one site."""
    c = Cell(name, 1, npc=False, implants=False, body=False)
    R = T["rules"]
    x = SITE / 2
    # p+ around the substrate tap, n+ around the well tap (template [tap])
    c.rect("psdm", 0, T["tap"]["psdm"][0], c.width, T["tap"]["psdm"][1])
    c.rect("nsdm", 0, T["tap"]["nsdm"][0], c.width, T["tap"]["nsdm"][1])
    inset = T["implant"]["diff_edge_inset"]   # also keeps taps of flipped rows 0.31 apart
    yb, yt = inset, inset + T["tap"]["tap_length"]
    for y0, y1, rail in ((yb, yt, 0.0), (HEIGHT - yt, HEIGHT - yb, HEIGHT)):
        c.rect("tap", x - R["licon"] / 2, y0, x + R["licon"] / 2, y1)
        li = c.contact_column(x, y0, y1, R["licon_tap_enc"], layer="tap", clear_rails=False)
        c.rect("li1", li[0], min(li[1], rail), li[2], max(li[3], rail))
    return c


def _fill(n):
    def f(name):
        return Cell(name, n, npc=False)
    return f


fill_1, fill_2, fill_4, fill_8 = _fill(1), _fill(2), _fill(4), _fill(8)


def _decap(name, sites, ln, lp):
    """NMOS capacitor (gate on VPWR, source/drain on VGND) on the left, PMOS capacitor
    (gate on VGND, source/drain on VPWR) on the right; gates reach the opposite rail in li1
    over the half where the other device has no diffusion."""
    c = Cell(name, sites)
    inset = T["cell"]["diff_rail_inset"]
    wn, wp = 0.74, 1.0
    xs = 0.72
    xn2 = xs + ln + 0.33            # contact, 0.08 clearance, gate L, 0.08, contact
    nb, ng = c.mos(inset, wn, [("c", xs), ("g", (xs + xn2) / 2, ln), ("c", xn2)])
    xp1 = xn2 + 0.72
    xp2 = xp1 + lp + 0.33
    pb, pg = c.mos(HEIGHT - inset - wp, wp, [("c", xp1), ("g", (xp1 + xp2) / 2, lp), ("c", xp2)])
    for b in nb.values():
        c.rect("li1", b[0], 0, b[2], b[3])
    for b in pb.values():
        c.rect("li1", b[0], b[1], b[2], HEIGHT)
    # NMOS gate up to a poly contact on the upper row, li1 from it up to VPWR
    xg = (xs + xn2) / 2
    pad, li = c.polycon(xg, ROW_HI)
    c.rect("poly", ng[0][0], ng[0][3], ng[0][2], pad[1])
    c.rect("li1", li[0], li[1], li[2], HEIGHT)
    xg = (xp1 + xp2) / 2
    pad, li = c.polycon(xg, ROW_LO)
    c.rect("poly", pg[0][0], pad[3], pg[0][2], pg[0][1])
    c.rect("li1", li[0], 0, li[2], li[3])
    return c


def decap_6(name):
    return _decap(name, 6, 0.15, 0.15)


def decap_12(name):
    return _decap(name, 12, 1.59, 1.59)
