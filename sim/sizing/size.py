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
import re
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
    "i_gate_budget_ua": 30,  # static current budget per FSCL gate (both I2 sources): picks l_load
}
# Layout template (tech/template.toml): diffusion height per finger
W_MAX = {"n": 0.74, "p": 1.0}
W_MIN, L_MIN, GRID = 0.42, 0.15, 0.005
# Candidate load lengths (um): the shortest one whose predicted gate current fits the budget
L_LOAD_CANDIDATES = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
# Start value of the reference current for the iteration below, as a multiple of the diode's
# I1: the tail delivers less than Iref at its low VDS, so Iref starts above I1 (start value
# only; the iteration on the gate sets the final Iref).
IREF_START = 1.25
FSCL_FIXED = {
    # W per finger, L (um), nf = number of fingers (parallel devices)
    "w_load": 0.42, "nf_load": 1,
    "w_tail": 0.74, "l_tail": 0.3, "nf_tail": 3,
    "w_src": 1.0, "l_src": 0.5, "nf_src": 1,
}
CVSL_FIXED = {"w_pu": 0.42, "l_pu": 0.15, "nf_pu": 1, "w_pd": 0.42, "l_pd": 0.15, "nf_pd": 2}
# DSLL's cross-coupled PMOS is a ratioed load: the pull-down, through the clamp, must overpower the
# PMOS that holds the upper node.  With w_pd 0.56 and w_cl 0.42 the ratio was marginal at ss, where
# DSLL inputs reach only about 1.0 V: the extracted dsll_inv_1 sat 4 ns at half swing before it
# regenerated, and its ss delay fell with load (3.58 / 3.43 / 3.86 ns at 0.5 / 20 / 40 fF, C-only
# extraction; found when the extraction stopped counting coupling twice, issue 13).  Pull-downs
# and clamps at the widest NMOS finger (W_MAX) make it 1.1-2.9 ns at ss, rising with load.
DSLL_FIXED = {"w_pu": 0.42, "l_pu": 0.15, "nf_pu": 1, "w_cl": 0.74, "l_cl": 0.15, "nf_cl": 2,
              "w_pd": 0.74, "l_pd": 0.15, "nf_pd": 3}
VREF_FIXED = {"w_div": 0.42, "l_div": 0.5, "nf_div": 1, "w_src": 0.42, "l_src": 4.0, "nf_src": 1}
BIAS_SU = {"w_su": 0.42, "l_su": 0.5, "nf_su": 1}   # start-up nfet of the bias cell
BIAS_NF_PREF = 1   # PMOS reference diode fingers; its width starts at (W nf)src / (alpha nf_pref)
# device type of every role (for the per-finger width limits)
KIND = {("fscl", "pair"): "n", ("fscl", "load"): "n", ("fscl", "tail"): "n", ("fscl", "src"): "p",
        ("bias", "nref"): "n", ("bias", "nmir"): "n", ("bias", "npr"): "n", ("bias", "lr"): "n",
        ("bias", "pref"): "p", ("bias", "psr"): "p", ("bias", "su"): "n",
        ("cvsl", "pu"): "p", ("cvsl", "pd"): "n", ("dsll", "pu"): "p", ("dsll", "cl"): "n",
        ("dsll", "pd"): "n", ("vref", "div"): "p", ("vref", "src"): "p"}


def grid(x):
    return round(round(x / GRID) * GRID, 3)


def check_sizes(sz):
    """Every finger within the template and the kit's minima; one line per fault, raise."""
    bad = []
    for (sec, role), kind in KIND.items():
        d = sz[sec]
        w, l, nf = d[f"w_{role}"], d[f"l_{role}"], d[f"nf_{role}"]
        if not (W_MIN - 1e-9 <= w <= W_MAX[kind] + 1e-9):
            bad.append(f"{sec}.w_{role} = {w} outside {W_MIN}..{W_MAX[kind]}")
        if l < L_MIN - 1e-9:
            bad.append(f"{sec}.l_{role} = {l} < {L_MIN}")
        for k, v in ((f"w_{role}", w), (f"l_{role}", l)):
            if abs(v / GRID - round(v / GRID)) > 1e-6:
                bad.append(f"{sec}.{k} = {v} off the {GRID} grid")
        if not (isinstance(nf, int) and nf >= 1):
            bad.append(f"{sec}.nf_{role} = {nf} is not a positive integer")
    if bad:
        raise SystemExit("sim/sizing/size.py: bad sizes: " + "; ".join(bad))


def diode_curve(design, load, corner="tt", tag="diode"):
    """ngspice: VGS(I) of the diode-connected load, 0.25..400 uA."""
    name = f"{tag}_{corner}"
    deck = spice.render("diode_tb.sp.in", corner=corner, out=f"{name}.dat", i_lo="0.25u",
                        i_hi="400u", i_step="0.25u", w_load=load["w_load"],
                        l_load=load["l_load"], m_load=load["nf_load"])
    return name, spice.start(name, deck)


def solve_i1(design, name, proc):
    """Step 2: I1 from the swing target on the measured load diode (tt):
    VGS(alpha I1) - VGS((alpha-1) I1) = swing target."""
    a = design["alpha"]
    spice.finish(proc, name)
    (vd,) = spice.read_wrdata(spice.rundir(name) / f"{name}.dat")
    cur = [0.25e-6 * (k + 1) for k in range(len(vd))]

    def vgs(i):
        for k in range(len(cur) - 1):
            if cur[k] <= i <= cur[k + 1]:
                return vd[k] + (vd[k + 1] - vd[k]) * (i - cur[k]) / (cur[k + 1] - cur[k])
        raise ValueError(i)

    def swing(i1):
        return vgs(a * i1) - vgs((a - 1) * i1)

    lo, hi = 1.5e-6, 300e-6
    if swing(hi) < design["swing_target"]:
        return None
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if swing(mid) < design["swing_target"] else (lo, mid)
    return (lo + hi) / 2


def pick_load(design, fixed):
    """Step 1b: the load length. All candidates' diodes are swept in parallel; I1 is solved for
    each; the shortest L (least area) whose static gate current 2 alpha I1 fits the budget."""
    jobs = []
    for L in L_LOAD_CANDIDATES:
        load = {"w_load": fixed["w_load"], "l_load": L, "nf_load": fixed["nf_load"]}
        jobs.append((L, diode_curve(design, load, tag=f"diode_l{L}")))
    table = []
    for L, (name, proc) in jobs:
        table.append((L, solve_i1(design, name, proc)))
    for L, i1 in table:
        if i1 is not None and 2 * design["alpha"] * i1 * 1e6 <= design["i_gate_budget_ua"]:
            return L, i1, table
    raise SystemExit("sim/sizing/size.py: no load length in L_LOAD_CANDIDATES fits "
                     f"i_gate_budget_ua = {design['i_gate_budget_ua']}")


def compute():
    beta = DESIGN["beta"]
    l_load, i1_exact, table = pick_load(DESIGN, FSCL_FIXED)
    f = {"w_load": FSCL_FIXED["w_load"], "l_load": l_load, "nf_load": FSCL_FIXED["nf_load"]}
    f.update({k: v for k, v in FSCL_FIXED.items() if k not in f})
    # Step 3: pair = beta x load at the SAME L, so beta is exact; as few fingers as the
    # template's NMOS finger height allows, each on the grid.
    w_tot = f["w_load"] * f["nf_load"] * beta
    nf = 1
    while w_tot / nf > W_MAX["n"] + 1e-9 or abs(w_tot / nf / GRID - round(w_tot / nf / GRID)) > 1e-6:
        nf += 1
        if w_tot / nf < W_MIN:
            raise SystemExit(f"sim/sizing/size.py: no grid pair width gives beta = {beta} exactly")
    f["w_pair"], f["l_pair"], f["nf_pair"] = grid(w_tot / nf), l_load, nf
    f["i1_ua"] = round(i1_exact * 1e6 * IREF_START, 1)
    f["i2_ua"] = round(DESIGN["alpha"] * f["i1_ua"], 3)
    bias = {"iref_ua": f["i1_ua"],
            "w_nref": f["w_tail"], "l_nref": f["l_tail"], "nf_nref": f["nf_tail"],
            "w_nmir": f["w_tail"], "l_nmir": f["l_tail"], "nf_nmir": f["nf_tail"],
            "w_pref": grid(f["w_src"] * f["nf_src"] / (DESIGN["alpha"] * BIAS_NF_PREF)),
            "l_pref": f["l_src"], "nf_pref": BIAS_NF_PREF,
            "w_npr": f["w_pair"], "l_npr": f["l_pair"], "nf_npr": f["nf_pair"],
            "w_psr": f["w_src"], "l_psr": f["l_src"], "nf_psr": f["nf_src"],
            "w_lr": f["w_load"], "l_lr": f["l_load"], "nf_lr": f["nf_load"], **BIAS_SU}
    sz = {"design": dict(DESIGN), "fscl": f, "bias": bias, "cvsl": dict(CVSL_FIXED),
          "dsll": dict(DSLL_FIXED), "vref": dict(VREF_FIXED)}
    check_sizes(sz)
    info = {"i1_diode": i1_exact, "load_table": table, "iter": []}
    # Step 2b: the diode solution ignores the incomplete switching of a gate driven by a gate
    # and the mirrors' residual drain-voltage errors; iterate Iref (swing) and the PMOS reference
    # width (alpha) on the tt chain deck until the gate itself meets them (swing 2 %, alpha 1 %).
    for k in range(8):
        name, proc = fscl.start(sz, "tt", tag=f"iter{k}")
        r = fscl.results(sz, name, proc)
        info["iter"].append((f["i1_ua"], bias["w_pref"], r["swing"], r["alpha"]))
        e_sw = DESIGN["swing_target"] / r["swing"]
        e_a = r["alpha"] / DESIGN["alpha"]
        if abs(e_sw - 1) < 0.02 and abs(e_a - 1) < 0.01:
            break
        f["i1_ua"] = round(f["i1_ua"] * e_sw ** 1.6, 1)
        f["i2_ua"] = round(DESIGN["alpha"] * f["i1_ua"], 3)
        bias["iref_ua"] = f["i1_ua"]
        bias["w_pref"] = grid(bias["w_pref"] * e_a)
    else:
        raise SystemExit("sim/sizing/size.py: I1 / w_pref iteration did not converge")
    check_sizes(sz)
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
        "# Computed: fscl.l_load (shortest candidate L whose I1 fits design.i_gate_budget_ua),",
        "#   I1 from design.swing_target on the ngspice-measured load diode, pair = beta x load at the",
        "#   same L in the fewest fingers, i1_ua = bias.iref_ua and bias.w_pref iterated on the gate.",
        "#   i2_ua = alpha*i1_ua. Measured at tt (not inputs): fscl.i1_gate_ua, fscl.i_static_ua.",
        "# Hand-set in size.py and verified by ngspice (reports/sizing.md): tail, PMOS source,",
        "#   bias-cell start-up device, CVSL/DSLL/VREF devices. Bias replicas copy the gate's roles.",
        "# Every finger: NMOS W <= 0.74, PMOS W <= 1.0, W >= 0.42, L >= 0.15 (tech/template.toml).",
        "# Units: um, uA, V. w_* = width PER FINGER, l_* = length, nf_* = number of fingers",
        "#   (parallel identical devices, SPICE m=). Total W = w*nf.",
    ]
    for sec, d in sz.items():
        lines.append(f"\n[{sec}]")
        for k, v in d.items():
            lines.append(f"{k} = {fmt(v)}")
    # sections this script does not own (per-cell sizes added by the cell generators' authors,
    # e.g. [fscl_logic]) are carried over unchanged
    # (their text, comments included, is copied as it stands)
    if path.exists():
        keep, cur = [], None
        for line in path.read_text().splitlines():
            m = re.match(r"\s*\[([A-Za-z0-9_]+)\]\s*$", line)
            if m:
                cur = m.group(1)
                if cur not in sz:
                    # one blank line before each carried section: drop the blanks that ended
                    # the previous one, or every run would add another (not idempotent)
                    while keep and not keep[-1].strip():
                        keep.pop()
                    keep.append("")
            if cur is not None and cur not in sz:
                keep.append(line)
        while keep and not keep[-1].strip():
            keep.pop()
        lines += keep
    path.write_text("\n".join(lines) + "\n")


def run_all(sz, corners=CORNERS):
    procs = [fscl.start(sz, c) for c in corners] + [diffgates.start(sz, c) for c in corners]
    su = [fscl.start_startup(sz, c) for c in corners]
    out = {}
    for c, (n, p) in zip(corners, su):
        out[("startup", c)] = fscl.startup_results(n, p)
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
    F = {c: dict(res[("fscl", c)], su=res[("startup", c)]) for c in cs}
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
      "Why: VOH = VT(load) + overdrive(I2) grows with the swing, so the swing is capped by the I2 sources' "
      "headroom VDD - VOH at ss (an earlier 0.40 V trial lost the ss high-side source's saturation), "
      "while (3.9) and the tail's saturation need VDSI1, which grows with the swing, so not much less.")
    a(f"- alpha = I2/I1 = {d['alpha']}, beta = (W/L)pair/(W/L)load = {d['beta']} (customer).")
    a(f"- Layout template (tech/template.toml): every finger NMOS W <= {W_MAX['n']}, PMOS W <= {W_MAX['p']} um, "
      f"W >= {W_MIN}, L >= {L_MIN}, on the {GRID} grid; size.py stops with one line if any size breaks this.")
    tbl = ", ".join(f"{L}: {i * 1e6:.1f} uA ({2 * d['alpha'] * i * 1e6:.0f})" for L, i in info["load_table"] if i)
    a(f"- Load = minimum-width nfet {f['w_load']} um (thesis 2.1.1: minimum load, swing set by current); its L "
      "sets the current for the swing. For every candidate L ngspice sweeps the load diode VGS(I) (tt) and "
      "solves VGS(alpha I1) - VGS((alpha-1) I1) = target for I1 (L um: I1 (static 2 alpha I1 uA)): " + tbl +
      f". The shortest L (least area) whose 2 alpha I1 fits the budget of {d['i_gate_budget_ua']} uA per gate "
      f"is taken: **L = {f['l_load']} um, I1 = {info['i1_diode'] * 1e6:.2f} uA**.")
    a(f"- Pair = beta x load at the same L ({f['l_pair']} um): total W = beta x {f['w_load']} split into the fewest "
      f"grid fingers within the NMOS finger limit ({f['nf_pair']} x {f['w_pair']}), so beta is exact.")
    a("- Tail and PMOS sources: hand-set, longer L than minimum, sized for saturation margin (verified below); "
      "one PMOS finger per side.")
    a(f"- A gate driven by a gate switches incompletely and the tail delivers less than Iref at its low VDS, so "
      f"Iref (start {IREF_START} x I1) and the PMOS reference width are iterated on the tt chain deck until the "
      "gate's own swing (2 %) and mean alpha (1 %) are met: (Iref uA, w_pref um, swing V, alpha) = " +
      ", ".join(f"({i}, {w}, {s_:.3f}, {al:.3f})" for i, w, s_, al in info["iter"]) + ".")
    nfin = 2 * f["nf_pair"] + 2 * f["nf_load"] + f["nf_tail"] + 2 * f["nf_src"]
    pitch = lambda L: 0.48 if L <= 0.15 + 1e-9 else L + 0.33  # noqa: E731
    wn = 2 * f["nf_pair"] * pitch(f["l_pair"]) + 2 * f["nf_load"] * pitch(f["l_load"]) + f["nf_tail"] * pitch(f["l_tail"])
    a(f"- Fingers per FSCL inverter: {nfin} (pair 2 x {f['nf_pair']}, loads 2 x {f['nf_load']}, tail {f['nf_tail']}, "
      f"sources 2 x {f['nf_src']}). Sum of NMOS gate pitches (0.48 um at L = 0.15, L + 0.33 um otherwise): "
      f"{wn:.2f} um before diffusion breaks and ends (estimate, not a layout).")
    a("")
    a("## Sizes (tech/sizing.toml; W per finger x nf fingers / L, um)")
    a("")
    a("| cell | role | W | nf | L | W/L total |")
    a("|---|---|---|---|---|---|")
    roles = [("fscl", "pair", f), ("fscl", "load", f), ("fscl", "tail", f), ("fscl", "src", f)]
    roles += [("bias", r, b) for r in fscl.BIAS_ROLES]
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
    a(f"Iref = {b['iref_ua']} uA into the bias cell (fscl.i1_ua, design value; I2 design = alpha x that = "
      f"{f['i2_ua']} uA). The tail sits at VDSI1 while the reference diode sits at VBN, so the gate's I1 "
      "is below Iref (channel-length modulation); the measured I1 in the gate is in the table, and "
      "fscl.i1_gate_ua / fscl.i_static_ua in tech/sizing.toml hold the measured tt values.")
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
    row("static current per gate (uA)", lambda r: f"{r['i_gate'] * 1e6:.1f}", "sum of X1's two I2 ammeters (= the tail's I1 + both loads)")
    row("power per gate (uW)", lambda r: f"{r['i_gate'] * d['vdd'] * 1e6:.0f}", "VDD x that")
    row("bias cell current (uA)", lambda r: f"{(b['iref_ua'] * 1e-6 + abs(r['meas']['ibias_mir'])) * 1e6:.1f}", "Iref + PMOS diode ammeter")
    row("VBN / VBP (V)", lambda r: f"{r['meas']['vbn']:.3f} / {r['meas']['vbp']:.3f}", ".op")
    row("VBP after power-on ramp / at .op (V)", lambda r: f"{r['su']['vbp_end']:.3f} / {r['meas']['vbp']:.3f}",
        "bias cell alone, VDD and Iref ramped 0 -> final in 1 us, 40 us transient (startup_tb.sp.in)")
    row("start-up nfet current when running (nA)", lambda r: f"{r['meas']['isu'] * 1e9:.2f}", "@m.xb.xsu[id] at .op")
    row("replica TR vs gate VDSI1 (V)", lambda r: f"{r['meas']['tr']:.3f} / {r['vdsi1']:.3f}", "v(xb.tr) / X1 tail VDS")
    row("replica VOH vs gate VOH (V)", lambda r: f"{r['meas']['vohr']:.3f} / {max(r['meas']['q1'], r['meas']['qb1']):.3f}", "v(xb.vohr) / high output of X1")
    row("PMOS ref |VDS| vs gate sources |VDS| (V)", lambda r: f"{abs(r['meas']['pref_vds']):.3f} / {d['vdd'] - max(r['meas']['q1'], r['meas']['qb1']):.3f}, {d['vdd'] - min(r['meas']['q1'], r['meas']['qb1']):.3f}",
        "diode: |VDS| = |VGS|; gate: VDD - VOH, VDD - VOL (the residual, trimmed by w_pref at tt)")
    a("")
    a("Noise-margin sweep: X3's inputs a3 = vcm + vx, ab3 = vcm - vx with vcm the mean of X0's real "
      "levels, vx swept -0.6..0.6 V in 2 mV; output qb3 loaded by X4. The thesis's (3.8) margins are "
      "single-ended first-order estimates, the sweep margins are unity-gain margins per side under "
      "complementary drive; they are set side by side, not expected equal.")
    a("")
    a("Bias mirror (replica bias): Iref into an NMOS diode identical to the tail (VBN). VBP is set by a "
      "PMOS diode (pref) whose current is drawn through a replica of the gate's switched-on half: a PMOS "
      "source replica at VBP feeds a load-diode replica, whose voltage is the gate's VOH; that drives a "
      "pair-side replica whose source TR is the drain of a tail replica at VBN. The tail replica so "
      "works at the gate's own VDSI1 (rows above) and carries the gate's own I1, and the PMOS sources give "
      "alpha x that: alpha = (W nf)src/(W nf)pref, with w_pref trimmed on the gate at tt for the PMOS "
      "diode's own |VDS| = |VGS| (the residual error). The replica loop (VBP -> VOH replica -> TR -> VBP) "
      "also holds at zero current (a power-on transient without a start-up device stayed there at tt and ss); "
      "the start-up nfet XSU (gate VBN, drain VBP, source VOHR) draws current from the VBP diode into the "
      "load replica while VOHR is low and is off once running (rows above: power-on ramp and its leak).")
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
    try:
        spice.need_ngspice()    # before any deck: one line naming what is missing
        sz, info = compute()
        res = run_all(sz)
    except (spice.ToolError, spice.SpiceError, OSError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 2
    r = res[("fscl", "tt")]
    sz["fscl"]["i1_gate_ua"] = round(r["i1"] * 1e6, 2)
    sz["fscl"]["i_static_ua"] = round(r["i_gate"] * 1e6, 2)
    if not args.no_write:
        write_toml(sz)
        report(sz, info, res)
    bad = [c for c in ("tt", "ss") if not res[("fscl", c)]["nm_ok"]]
    if bad:
        print(f"sizing: noise-margin check FAILS at {bad}", file=sys.stderr)
        return 1
    bad = [c for c in CORNERS
           if abs(res[("startup", c)]["vbp_end"] - res[("fscl", c)]["meas"]["vbp"]) > 0.01]
    if bad:
        print(f"sizing: bias cell does not start up from power-on at {bad}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {TOML.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
