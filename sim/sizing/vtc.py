"""Read noise margins and gains off a DC transfer curve (per side, complementary drive)."""


def deriv(x, y):
    d = []
    for i in range(len(x)):
        a, b = max(i - 1, 0), min(i + 1, len(x) - 1)
        d.append((y[b] - y[a]) / (x[b] - x[a]))
    return d


def interp_x(x, y, target):
    """x values where y crosses target (linear interpolation)."""
    hits = []
    for i in range(len(x) - 1):
        y0, y1 = y[i] - target, y[i + 1] - target
        if y0 == 0:
            hits.append(x[i])
        elif y0 * y1 < 0:
            hits.append(x[i] + (x[i + 1] - x[i]) * y0 / (y0 - y1))
    return hits


def analyse(vin, vout, voh, vol):
    """Inverting transfer curve vout(vin), vin increasing.

    VIL / VIH: first / last input where the slope reaches -1 (unity-gain points).
    NM_L = VIL - VOL, NM_H = VOH - VIH, with VOH/VOL the levels a real driving gate delivers.
    Small-signal gain: |dvout/dvin| at the switching threshold (vout = vin) and its maximum.
    Large-signal gain: 0.8*(max-min of vout) / input span between the 90 % and 10 % output points.
    Missing unity-gain points give NM = None (the gate does not restore levels).
    """
    s = deriv(vin, vout)
    steep = [i for i, g in enumerate(s) if g <= -1.0]
    res = {}
    if steep:
        i0, i1 = steep[0], steep[-1]
        vil = interp_x(vin[max(i0 - 1, 0):i0 + 1], s[max(i0 - 1, 0):i0 + 1], -1.0)
        vih = interp_x(vin[i1:i1 + 2], s[i1:i1 + 2], -1.0)
        res["vil"] = vil[0] if vil else vin[i0]
        res["vih"] = vih[0] if vih else vin[i1]
        res["nm_l"] = res["vil"] - vol
        res["nm_h"] = voh - res["vih"]
    else:
        res.update(vil=None, vih=None, nm_l=None, nm_h=None)
    diff = [o - i for i, o in zip(vin, vout)]
    vm = interp_x(vin, diff, 0.0)
    res["vm"] = vm[0] if vm else None
    if vm:
        k = min(range(len(vin)), key=lambda i: abs(vin[i] - vm[0]))
        res["gain_ss"] = -s[k]
    else:
        res["gain_ss"] = None
    res["gain_max"] = -min(s)
    lo, hi = min(vout), max(vout)
    a90 = interp_x(vin, vout, lo + 0.9 * (hi - lo))
    a10 = interp_x(vin, vout, lo + 0.1 * (hi - lo))
    res["gain_ls"] = 0.8 * (hi - lo) / (a10[0] - a90[0]) if a90 and a10 and a10[0] != a90[0] else None
    res["out_hi"], res["out_lo"] = hi, lo
    return res
