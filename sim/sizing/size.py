#!/usr/bin/env python3
"""Size the ug130_cml FSCL / CVSL / DSLL gates for SKY130 by the thesis's method (ngspice).

Usage: python sim/sizing/size.py [--no-write]   (run from the repo root; `make sizing`)

Method (thesis sections 2.1, 3.1, 3.1.1):
 1. Design inputs (DESIGN below): VDD, swing target, alpha = I2/I1 = 1.2, beta = (W/L)pair/(W/L)load = 3,
    load = minimum-size diode (the thesis: minimum (W/L)M3, swing set by the current).
 2. I1 is computed: ngspice sweeps the load diode's VGS(I) at tt and solves
    VGS(alpha*I1) - VGS((alpha-1)*I1) = swing target (eq. 2.2 with the real device instead of
    the square law), rounded to 1 uA.
 3. Pair = beta x load (same W and L per finger, beta fingers). Tail and PMOS sources (longer L)
    and the bias-mirror finger ratio m_src/m_pref = alpha are hand-set in DESIGN and verified.
 4. Every figure of reports/sizing.md is then measured at tt/ss/ff, 27 C.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import fscl  # noqa: E402
import diffgates  # noqa: E402

ROOT = spice.ROOT
TOML = ROOT / "tech" / "sizing.toml"
REPORT = ROOT / "reports" / "sizing.md"
CORNERS = ("tt", "ss", "ff")

# ---- design inputs (hand-set; everything else is computed or measured) ----
DESIGN = {
    "vdd": 1.8,
    "swing_target": 0.35,   # V per output (single-ended); differential 0.7 V peak-to-peak
    "alpha": 1.2,
    "beta": 3,
}
FSCL_FIXED = {
    # W per finger, L (um), nf = number of fingers (parallel devices)
    "w_load": 0.42, "l_load": 0.15, "nf_load": 1,
    "w_tail": 1.0, "l_tail": 0.5, "nf_tail": 8,
    "w_src": 1.0, "l_src": 0.35, "nf_src": 8,
}
CVSL_FIXED = {"w_pu": 0.42, "l_pu": 0.15, "nf_pu": 1, "w_pd": 0.84, "l_pd": 0.15, "nf_pd": 1}
DSLL_FIXED = {"w_pu": 0.42, "l_pu": 0.15, "nf_pu": 1, "w_cl": 0.84, "l_cl": 0.15, "nf_cl": 1,
              "w_pd": 0.84, "l_pd": 0.15, "nf_pd": 2}
VREF_FIXED = {"w_div": 0.42, "l_div": 0.5, "nf_div": 1, "w_src": 0.42, "l_src": 4.0, "nf_src": 1}
BIAS_FIXED = {"nf_pref": 7, "w_pref0": 0.95}   # PMOS diode: fingers, start width (trimmed to alpha)


def solve_i1(design, load):
    """Step 2: I1 from the swing target on the measured load diode (tt)."""
    a = design["alpha"]
    name = "diode_tt"
    deck = spice.render("diode_tb.sp.in", corner="tt", out=f"{name}.dat", i_lo="0.5u",
                        i_hi="400u", i_step="0.5u", w_load=load["w_load"],
                        l_load=load["l_load"], m_load=load["nf_load"])
    spice.finish(spice.start(name, deck), name)
    (vd,) = spice.read_wrdata(spice.BUILD / f"{name}.dat")
    cur = [0.5e-6 * (k + 1) for k in range(len(vd))]

    def vgs(i):
        for k in range(len(cur) - 1):
            if cur[k] <= i <= cur[k + 1]:
                return vd[k] + (vd[k + 1] - vd[k]) * (i - cur[k]) / (cur[k + 1] - cur[k])
        raise ValueError(i)

    def swing(i1):
        return vgs(a * i1) - vgs((a - 1) * i1)

    lo, hi = 3e-6, 300e-6
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if swing(mid) < design["swing_target"] else (lo, mid)
    i1_exact = (lo + hi) / 2
    return i1_exact, round(i1_exact * 1e6), swing(round(i1_exact * 1e6) * 1e-6)


def compute():
    f = dict(FSCL_FIXED)
    i1_exact, i1_ua, sw_pred = solve_i1(DESIGN, f)
    f["w_pair"], f["l_pair"], f["nf_pair"] = f["w_load"], f["l_load"], f["nf_load"] * DESIGN["beta"]
    f["i1_ua"] = i1_ua
    f["i2_ua"] = round(DESIGN["alpha"] * i1_ua, 3)
    bias = {"iref_ua": i1_ua,
            "w_nref": f["w_tail"], "l_nref": f["l_tail"], "nf_nref": f["nf_tail"],
            "w_nmir": f["w_tail"], "l_nmir": f["l_tail"], "nf_nmir": f["nf_tail"],
            "w_pref": BIAS_FIXED["w_pref0"], "l_pref": f["l_src"], "nf_pref": BIAS_FIXED["nf_pref"]}
    sz = {"design": dict(DESIGN), "fscl": f, "bias": bias, "cvsl": dict(CVSL_FIXED),
          "dsll": dict(DSLL_FIXED), "vref": dict(VREF_FIXED)}
    info = {"i1_diode": i1_exact, "swing_pred_diode": sw_pred, "iter": []}
    # Step 2b: the diode solution ignores the incomplete switching of a gate driven by a gate
    # and the mirror's drain-voltage error; iterate I1 (swing) and the PMOS reference width
    # (alpha) on the tt chain deck until the gate itself meets them (within 2 %).
    for k in range(6):
        name, proc = fscl.start(sz, "tt", tag=f"iter{k}")
        r = fscl.results(sz, name, proc)
        info["iter"].append((f["i1_ua"], bias["w_pref"], r["swing"], r["alpha"]))
        e_sw = DESIGN["swing_target"] / r["swing"]
        e_a = r["alpha"] / DESIGN["alpha"]
        if abs(e_sw - 1) < 0.02 and abs(e_a - 1) < 0.02:
            break
        f["i1_ua"] = round(f["i1_ua"] * e_sw ** 1.6)
        f["i2_ua"] = round(DESIGN["alpha"] * f["i1_ua"], 3)
        bias["iref_ua"] = f["i1_ua"]
        bias["w_pref"] = round(round(bias["w_pref"] * e_a / 0.005) * 0.005, 3)
    return sz, info


def fmt(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, float):
        return repr(round(v, 6))
    if isinstance(v, str):
        return f'"{v}"'
    return str(v)


def write_toml(sz, path=TOML):
    lines = [
        "# ug130_cml device sizes: THE one data file (cell netlists and generators read it).",
        "# WRITTEN by `make sizing` (sim/sizing/size.py) -- do not edit by hand.",
        "# Computed: fscl.i1_ua (from design.swing_target on the ngspice-measured load diode),",
        "#   i2_ua = alpha*i1, pair = beta x load fingers, bias.iref_ua = i1.",
        "# Hand-set in size.py and verified by ngspice (reports/sizing.md): load, tail, PMOS source,",
        "#   bias-mirror finger ratio, CVSL/DSLL/VREF devices.",
        "# Units: um, uA, V. w_* = width PER FINGER, l_* = length, nf_* = number of fingers",
        "#   (parallel identical devices, SPICE m=). Total W = w*nf.",
    ]
    for sec, d in sz.items():
        lines.append(f"\n[{sec}]")
        for k, v in d.items():
            lines.append(f"{k} = {fmt(v)}")
    path.write_text("\n".join(lines) + "\n")


def run_all(sz, corners=CORNERS):
    procs = [fscl.start(sz, c) for c in corners] + [diffgates.start(sz, c) for c in corners]
    out = {}
    for c, (n, p) in zip(corners, procs[:len(corners)]):
        out[("fscl", c)] = fscl.results(sz, n, p)
    for c, (n, p) in zip(corners, procs[len(corners):]):
        out[("diff", c)] = diffgates.results(sz, n, p)
    return out


def mv(x):
    return "n/a" if x is None else f"{x * 1e3:.0f} mV"


def v3(x, nd=3):
    return "n/a" if x is None else f"{x:.{nd}f}"


def report(sz, info, res):
    d, f, b = sz["design"], sz["fscl"], sz["bias"]
    cs = [c for c in CORNERS]
    F = {c: res[("fscl", c)] for c in cs}
    D = {c: res[("diff", c)] for c in cs}
    L = []
    a = L.append
    a("# ug130_cml sizing report (FSCL, CVSL, DSLL on sky130A)")
    a("")
    a("Generated by `make sizing` (sim/sizing/size.py); every number below is read from")
    a("ngspice runs of the decks in sim/sizing/ (outputs in build/sizing/), models "
      "`combined/sky130.lib.spice`, 27 C, VDD = " f"{d['vdd']} V. Sizes: tech/sizing.toml.")
    a("Load of every gate measured: an identical gate of the same family (fan-out 1), DC.")
    a("")
    a("## Design choice and method")
    a("")
    a(f"- Swing target: **{d['swing_target']} V per output** ({2 * d['swing_target']:.2f} V differential). "
      "Why: VOH = VT(load) + overdrive(I2) grows with the swing and the min-size sky130 load has a high VT, "
      "so the swing is capped by the I2 sources' headroom VDD - VOH at ss; in a trial at 0.40 V the ss "
      "high-side PMOS source left saturation, so 0.35 V was chosen (its ss margin is in the table below), "
      "while (3.9) needs VDSI1 below (alpha - 1/beta) x swing, which favours a larger swing.")
    a(f"- alpha = I2/I1 = {d['alpha']}, beta = (W/L)pair/(W/L)load = {d['beta']} (customer).")
    a(f"- Load = minimum nfet {f['w_load']}/{f['l_load']} um (thesis 2.1.1: minimum load, swing set by current). "
      f"I1 from the swing: ngspice sweeps the load diode VGS(I) (tt) and solves VGS(alpha I1) - VGS((alpha-1) I1) "
      f"= target: {info['i1_diode'] * 1e6:.1f} uA. A gate driven by a gate switches incompletely, so I1 and the "
      "PMOS reference width are then iterated on the tt chain deck until the gate's own swing and alpha are "
      "within 2 %: (I1 uA, w_pref um, swing V, alpha) = " +
      ", ".join(f"({i}, {w}, {s:.3f}, {al:.3f})" for i, w, s, al in info["iter"]) + ".")
    a("- Pair = beta fingers of the load device (same W, L): beta exact by construction. Tail and PMOS "
      "sources use longer L (hand-set, verified below).")
    a("")
    a("## Sizes (tech/sizing.toml; W per finger x nf fingers / L, um)")
    a("")
    a("| cell | role | W | nf | L | W/L total |")
    a("|---|---|---|---|---|---|")
    roles = [("fscl", "pair", f), ("fscl", "load", f), ("fscl", "tail", f), ("fscl", "src", f),
             ("bias", "nref", b), ("bias", "nmir", b), ("bias", "pref", b)]
    for cell in ("cvsl", "dsll"):
        for r in ("pu", "cl", "pd"):
            if f"w_{r}" in sz[cell]:
                roles.append((cell, r, sz[cell]))
    for r in ("div", "src"):
        roles.append(("vref", r, sz["vref"]))
    for cell, r, dd in roles:
        a(f"| {cell} | {r} | {dd['w_' + r]} | {dd['nf_' + r]} | {dd['l_' + r]} | "
          f"{dd['w_' + r] * dd['nf_' + r] / dd['l_' + r]:.2f} |")
    a("")
    a(f"I1 = {f['i1_ua']} uA, I2 = alpha I1 = {f['i2_ua']} uA (design); bias reference current "
      f"Iref = {b['iref_ua']} uA into the bias cell. The tail sits at VDSI1 (below) while the reference "
      "diode sits at VBN, so the tail delivers less than Iref (channel-length modulation); the measured "
      "I1 in the gate is in the table, and the iteration sets Iref so that the gate's swing is on target.")
    a("")
    a("## FSCL inverter: measured (chain: hard input -> X0 -> X1 under test -> X2 load)")
    a("")
    a("| figure | " + " | ".join(cs) + " | method |")
    a("|---|" + "---|" * len(cs) + "---|")

    def row(label, fn, method):
        a(f"| {label} | " + " | ".join(fn(F[c]) for c in cs) + f" | {method} |")
    row("VOH / VOL delivered by X0 (V)", lambda r: f"{r['voh']:.3f} / {r['vol']:.3f}", ".op of X0 outputs, loaded by X1")
    row("swing of X1 (V)", lambda r: f"{r['swing']:.3f}", "|v(q1)-v(qb1)| at .op (target %.2f, +-10 %%)" % d['swing_target'])
    row("I1 in gate (uA)", lambda r: f"{r['i1'] * 1e6:.1f}", "0 V ammeter in X1 tail")
    row("I2 on high / low side (uA)", lambda r: f"{r['alpha_q'] * r['i1'] * 1e6:.1f} / {r['alpha_qb'] * r['i1'] * 1e6:.1f}",
        "0 V ammeters at X1's PMOS sources")
    row("alpha high side / low side / mean", lambda r: f"{r['alpha_q']:.3f} / {r['alpha_qb']:.3f} / {r['alpha']:.3f}",
        "I2/I1 in X1 at its own drain voltages")
    row("gain formula sqrt(b)(sqrt(a)-sqrt(a-1))", lambda r: f"{r['gain_formula_nominal']:.3f} (meas. a: {v3(r['gain_formula'])})",
        "a = 1.2 nominal / alpha measured")
    row("gain small-signal at crossing", lambda r: v3(r['vtc']['gain_ss']), "-dv(qb3)/dv(a3) at v(qb3) = v(a3), complementary drive (= differential gain)")
    row("gain large-signal", lambda r: v3(r['vtc']['gain_ls']), "0.8 x output span / input span between 10 % and 90 % output")
    row("VDSI1 (V)", lambda r: f"{r['vdsi1']:.3f}", "@m.x1.xt[vds] of X1's tail at .op, X1 driven by X0")
    row("gm chord (uA/V)", lambda r: f"{r['gm_chord'] * 1e6:.1f}", "(id_hi-id_lo)/(vgs_hi-vgs_lo) of X1's two loads at .op: the slope of the linear model (3.6)")
    row("gm incremental (uA/V)", lambda r: f"{r['gm_incr'] * 1e6:.1f}", "@m.x3.xlq[gm] of a load at the balanced point (info)")
    row("(3.9): alpha-1 < gm VDSI1/I1 < alpha-1/beta", lambda r: f"{r['ineq_lo']:.3f} < {r['ineq_chord']:.3f} < {r['ineq_hi']:.3f} {'OK' if r['ineq_ok'] else 'FAIL'}",
        "chord gm, measured alpha, beta from the sizes")
    row("(3.9) with incremental gm", lambda r: f"{r['ineq_incr']:.3f}", "info")
    row("NM_H formula (3.8) / sweep", lambda r: f"{mv(r['nmh_formula_chord'])} / {mv(r['vtc']['nm_h'])}", "(3.8) with chord gm / VOH(X0) - VIH(unity slope) of X3")
    row("NM_L formula (3.8) / sweep", lambda r: f"{mv(r['nml_formula_chord'])} / {mv(r['vtc']['nm_l'])}", "(3.8) / VIL(unity slope) - VOL(X0)")
    row("VIL / VIH (V)", lambda r: f"{v3(r['vtc']['vil'])} / {v3(r['vtc']['vih'])}", "slope -1 points of v(qb3) vs v(a3)")
    row("tail VDS - VDSAT", lambda r: mv(r['tail_margin']), "@m.x1.xt [vds]-[vdsat], X1 driven by X0's levels")
    row("PMOS source |VDS|-|VDSAT| (worst side)", lambda r: mv(r['src_margin']), "@m.x1.xpq/xpqb at .op")
    row("static current per gate (uA)", lambda r: f"{r['i_gate'] * 1e6:.1f}", "sum of X1's two I2 ammeters")
    row("power per gate (uW)", lambda r: f"{r['i_gate'] * d['vdd'] * 1e6:.0f}", "VDD x that")
    row("bias cell current (uA)", lambda r: f"{(b['iref_ua'] * 1e-6 + abs(r['meas']['ibias_mir'])) * 1e6:.1f}", "Iref + PMOS diode ammeter")
    row("VBN / VBP (V)", lambda r: f"{r['meas']['vbn']:.3f} / {r['meas']['vbp']:.3f}", ".op")
    a("")
    a("Noise-margin sweep: X3's inputs a3 = vcm + vx, ab3 = vcm - vx with vcm the mean of X0's real "
      "levels, vx swept -0.6..0.6 V in 2 mV; output qb3 loaded by X4. The thesis's (3.8) margins are "
      "single-ended first-order estimates, the sweep margins are unity-gain margins per side under "
      "complementary drive; they are set side by side, not expected equal.")
    a("")
    a("Bias mirror: Iref into an NMOS diode identical to the tail (VBN, 1:1), an identical NMOS mirror "
      "feeds a PMOS diode of the sources' L (VBP); alpha = (W nf)src/(W nf)pref, with w_pref trimmed "
      "on the gate (above) so alpha holds at the gate's own drain voltages.")
    a("")
    a("## CVSL and DSLL inverters")
    a("")
    a("| figure | " + " | ".join(f"{fam} {c}" for fam in ("CVSL", "DSLL") for c in cs) + " |")
    a("|---|" + "---|" * (2 * len(cs)) + "")
    def row2(label, fn):
        a(f"| {label} | " + " | ".join(fn(D[c][fam]) for fam in ("cvsl", "dsll") for c in cs) + " |")
    row2("VOH / VOL of a driving gate (V)", lambda r: f"{r['voh']:.3f} / {r['vol']:.3f}")
    row2("VIL / VIH (V)", lambda r: f"{v3(r['vil'])} / {v3(r['vih'])}")
    row2("NM_L / NM_H", lambda r: f"{mv(r['nm_l'])} / {mv(r['nm_h'])}")
    row2("gain large-signal", lambda r: v3(r['gain_ls'], 2))
    row2("static current per gate", lambda r: f"{r['i_static'] * 1e9:.3f} nA")
    a("")
    a("| VREF generator | " + " | ".join(cs) + " |")
    a("|---|" + "---|" * len(cs))
    a("| VM (V), target VDD/2 | " + " | ".join(f"{D[c]['vm']:.3f}" for c in cs) + " |")
    a("| VREF (V) | " + " | ".join(f"{D[c]['vref']:.3f}" for c in cs) + " |")
    a("| VTN of the replica at VSB = VM (V) | " + " | ".join(f"{D[c]['vth_clamp']:.3f}" for c in cs) + " |")
    a("| VDD/2 + VTN(body) (V) | " + " | ".join(f"{d['vdd'] / 2 + D[c]['vth_clamp']:.3f}" for c in cs) + " |")
    a("")
    a("Method: same chain as FSCL (hard input -> driver -> gate under test -> identical load); sweep of the "
      "true input with the complement at (VOH+VOL) - vin, NM from unity-slope points. CVSL inputs/outputs "
      "are full-rail. DSLL is driven by a DSLL gate. VREF generator: two identical diode PMOS (body to "
      "source) in series make VM = VDD/2; a replica of the DSLL clamp nfet, diode-connected from VREF to VM "
      "and fed by a long-L PMOS at VBP, adds VTN at the clamps' body bias. Caveat (measured): VTN with "
      "VSB = 0.9 V is ~0.9 V in sky130, so VDD/2 + VTN is ~VDD; at DC the clamp only stops at subthreshold "
      "current and the DSLL high level settles well above VDD/2 (see VOH). DSLL at 1.8 V therefore does "
      "not give the thesis's half swing at DC.")
    a("")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--no-write", action="store_true")
    args = ap.parse_args()
    sz, info = compute()
    res = run_all(sz)
    if not args.no_write:
        write_toml(sz)
        report(sz, info, res)
    bad = [c for c in ("tt", "ss") if not res[("fscl", c)]["nm_ok"]]
    if bad:
        print(f"sizing: noise-margin check FAILS at {bad}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {TOML.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
