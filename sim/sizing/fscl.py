"""FSCL inverter: build the testbench from a sizing dict, run it, and derive every figure."""
import math

import spice
import vtc

NF = "sky130_fd_pr__nfet_01v8"
PF = "sky130_fd_pr__pfet_01v8"

BIAS_ROLES = ("nref", "nmir", "pref", "npr", "psr", "lr", "su")

MEAS = {
    "q0": "v(q0)", "qb0": "v(qb0)", "q1": "v(q1)", "qb1": "v(qb1)",
    "vbn": "v(vbn)", "vbp": "v(vbp)", "t1": "v(x1.t)",
    "i1": "i(v.x1.vi1)", "i2q": "i(v.x1.vi2q)", "i2qb": "i(v.x1.vi2r)",
    "idd": "i(vdd)", "ibias_mir": "i(v.xb.vbm)", "vohr": "v(xb.vohr)", "tr": "v(xb.tr)",
    "ibias_psr": f"@m.xb.xph.m{PF}[id]", "pref_vds": f"@m.xb.xpr.m{PF}[vds]", "isu": f"@m.xb.xsu.m{NF}[id]",
    "tail_vds": f"@m.x1.xt.m{NF}[vds]", "tail_vdsat": f"@m.x1.xt.m{NF}[vdsat]",
    "srcq_vds": f"@m.x1.xpq.m{PF}[vds]", "srcq_vdsat": f"@m.x1.xpq.m{PF}[vdsat]",
    "srcqb_vds": f"@m.x1.xpqb.m{PF}[vds]", "srcqb_vdsat": f"@m.x1.xpqb.m{PF}[vdsat]",
    "loadq_id": f"@m.x1.xlq.m{NF}[id]", "loadq_vgs": f"@m.x1.xlq.m{NF}[vgs]",
    "loadqb_id": f"@m.x1.xlqb.m{NF}[id]", "loadqb_vgs": f"@m.x1.xlqb.m{NF}[vgs]",
    "load_vth": f"@m.x1.xlq.m{NF}[vth]",
    "gm_load_bal": f"@m.x3.xlq.m{NF}[gm]", "id_load_bal": f"@m.x3.xlq.m{NF}[id]",
}


def wl(s, role):
    return s[f"w_{role}"] * s[f"nf_{role}"] / s[f"l_{role}"]


def deck(sz, corner, out):
    f, b = sz["fscl"], sz["bias"]
    meas = "\n".join(f"print {e}" for e in MEAS.values())
    return spice.render(
        "fscl_tb.sp.in", corner=corner, vdd=sz["design"]["vdd"], out=out, meas=meas,
        iref=f"{b['iref_ua']}u",
        **{f"{k}_{r}": b[f"{k}_{r}"] for r in BIAS_ROLES for k in ("w", "l")},
        **{f"m_{r}": b[f"nf_{r}"] for r in BIAS_ROLES},
        **{f"{k}_{r}": f[f"{k}_{r}"] for r in ("pair", "load", "tail", "src") for k in ("w", "l")},
        **{f"m_{r}": f[f"nf_{r}"] for r in ("pair", "load", "tail", "src")},
        vx_lo=-0.6, vx_hi=0.6, vx_step=0.002)


def start(sz, corner, tag="fscl", builddir=spice.BUILD):
    name = f"{tag}_{corner}"
    return name, spice.start(name, deck(sz, corner, f"{name}.dat"), builddir)


def results(sz, name, proc, builddir=spice.BUILD):
    m = spice.measures(proc, name, MEAS, builddir)
    a3, ab3, q3, qb3 = spice.read_wrdata(spice.rundir(name, builddir) / f"{name}.dat")
    d = sz["design"]
    r = {"meas": m}
    i1 = abs(m["i1"])
    i2q, i2qb = abs(m["i2q"]), abs(m["i2qb"])
    r["i1"], r["i2"] = i1, (i2q + i2qb) / 2
    r["alpha_q"], r["alpha_qb"] = i2q / i1, i2qb / i1
    r["alpha"] = r["i2"] / i1
    r["beta"] = wl(sz["fscl"], "pair") / wl(sz["fscl"], "load")
    # levels delivered by a real gate (X0, driven hard, loaded by X1) and seen by the DUT X1
    r["voh"], r["vol"] = max(m["q0"], m["qb0"]), min(m["q0"], m["qb0"])
    # swing of the DUT X1 itself, driven by X0 and loaded by X2
    r["swing"] = abs(m["q1"] - m["qb1"])
    r["tail_margin"] = m["tail_vds"] - m["tail_vdsat"]
    r["src_margin"] = min(abs(m["srcq_vds"]) - abs(m["srcq_vdsat"]),
                          abs(m["srcqb_vds"]) - abs(m["srcqb_vdsat"]))
    r["i_gate"] = i2q + i2qb
    r["vdsi1"] = m["tail_vds"]
    # gm of the thesis's linear model (3.6)/(3.7): chord slope of the load between its two .op states
    r["gm_chord"] = abs(m["loadq_id"] - m["loadqb_id"]) / abs(m["loadq_vgs"] - m["loadqb_vgs"])
    r["gm_incr"] = m["gm_load_bal"]
    a, bt = r["alpha"], r["beta"]
    r["ineq_lo"], r["ineq_hi"] = a - 1, a - 1 / bt
    for g in ("chord", "incr"):
        gm = r[f"gm_{g}"]
        r[f"ineq_{g}"] = gm / i1 * r["vdsi1"]
        r[f"nmh_formula_{g}"] = a * i1 / gm - i1 / (bt * gm) - r["vdsi1"]
        r[f"nml_formula_{g}"] = r["vdsi1"] - (a - 1) * i1 / gm
    r["ineq_ok"] = r["ineq_lo"] < r["ineq_chord"] < r["ineq_hi"]
    r["gain_formula"] = math.sqrt(bt) * (math.sqrt(a) - math.sqrt(a - 1)) if a > 1 else None
    r["gain_formula_nominal"] = math.sqrt(d["beta"]) * (math.sqrt(d["alpha"]) - math.sqrt(d["alpha"] - 1))
    r["vtc"] = vtc.analyse(a3, qb3, r["voh"], r["vol"])
    v = r["vtc"]
    r["nm_ok"] = (v["nm_l"] is not None and v["nm_h"] is not None
                  and v["nm_l"] > 0 and v["nm_h"] > 0 and r["ineq_ok"])
    return r


STARTUP_MEAS = {"vbp_end": "v(vbp)[n]", "vohr_end": "v(xb.vohr)[n]"}


def start_startup(sz, corner, tag="startup", builddir=spice.BUILD):
    """Power-on transient of the bias-mirror cell alone (same subcircuit as the gate deck)."""
    full = deck(sz, corner, "unused.dat")
    i = full.index(".subckt fscl_bias")
    bias = full[i:full.index(".ends", i) + len(".ends")]
    name = f"{tag}_{corner}"
    text = spice.render("startup_tb.sp.in", corner=corner, vdd=sz["design"]["vdd"],
                        iref=f"{sz['bias']['iref_ua']}u", bias=bias)
    return name, spice.start(name, text, builddir)


def startup_results(name, proc, builddir=spice.BUILD):
    return spice.measures(proc, name, STARTUP_MEAS, builddir)
