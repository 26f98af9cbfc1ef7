"""CVSL and DSLL inverters: testbench from the sizing dict, run, figures."""
import fscl
import spice
import vtc

NF = "sky130_fd_pr__nfet_01v8"
MEAS = {
    "c0": "v(c0)", "cb0": "v(cb0)", "c1": "v(c1)", "cb1": "v(cb1)",
    "d0": "v(d0)", "db0": "v(db0)", "d1": "v(d1)", "db1": "v(db1)",
    "vref": "v(vref)", "vm": "v(xvr.vm)", "i_cvsl": "i(vic)", "i_dsll": "i(vid)",
    "vth_clamp": f"@m.xvr.xr.m{NF}[vth]", "vsb_clamp": f"@m.xvr.xr.m{NF}[vbs]", "i_vref_src": f"@m.xvr.xs.msky130_fd_pr__pfet_01v8[id]", "i_div": f"@m.xvr.xdl.msky130_fd_pr__pfet_01v8[id]",
    "idd": "i(vdd)",
}


def deck(sz, corner, out):
    b, c, d, v = sz["bias"], sz["cvsl"], sz["dsll"], sz["vref"]
    kw = {}
    for k in ("w_pu", "l_pu", "nf_pu", "w_pd", "l_pd", "nf_pd"):
        kw[f"cv_{k}"] = c[k]
        kw[f"ds_{k}"] = d[k]
    for k in ("w_cl", "l_cl", "nf_cl"):
        kw[f"ds_{k}"] = d[k]
    for k in ("w_div", "l_div", "nf_div", "w_src", "l_src", "nf_src"):
        kw[f"vr_{k}"] = v[k]
    for r in fscl.BIAS_ROLES:
        kw[f"w_{r}"], kw[f"l_{r}"], kw[f"m_{r}"] = b[f"w_{r}"], b[f"l_{r}"], b[f"nf_{r}"]
    vdd = sz["design"]["vdd"]
    return spice.render("diff_tb.sp.in", corner=corner, vdd=vdd, vdd2=vdd / 2 + 0.2, out=out,
                        iref=f"{b['iref_ua']}u",
                        meas="\n".join(f"print {e}" for e in MEAS.values()), **kw)


def start(sz, corner, tag="diff", builddir=spice.BUILD):
    name = f"{tag}_{corner}"
    return name, spice.start(name, deck(sz, corner, name), builddir)


def results(sz, name, proc, builddir=spice.BUILD):
    m = spice.measures(proc, name, MEAS, builddir)
    r = {"meas": m}
    for fam, t, tb, d1, db1, key in (("cvsl", "c0", "cb0", "c1", "cb1", "i_cvsl"),
                                      ("dsll", "d0", "db0", "d1", "db1", "i_dsll")):
        voh, vol = max(m[t], m[tb]), min(m[t], m[tb])
        vin, vout = spice.read_wrdata(spice.rundir(name, builddir) / f"{name}_{fam}")
        res = vtc.analyse(vin, vout, voh, vol)
        res.update(voh=voh, vol=vol, swing=abs(m[d1] - m[db1]), i_static=abs(m[key]))
        r[fam] = res
    r["vref"], r["vm"] = m["vref"], m["vm"]
    r["vth_clamp"], r["vsb_clamp"] = m["vth_clamp"], -m["vsb_clamp"]
    return r
