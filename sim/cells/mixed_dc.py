"""Schematic-level DC check of the mixed cells (fscl_bias_1, fscl_in_1, fscl_out_1, cvsl_inv_1,
cvsl_xor2_1, dsll_inv_1) in ngspice: the hand-written schematics of cells/spice/ rendered with
tech/sizing.toml (ug130.netlist.render), driven and loaded by real cells of the library, biased
by the bias-mirror cell.  Writes reports/cells_dc_mixed.md; exits 1 if a stated criterion fails,
2 on bad input (one line naming the file).

    python sim/cells/mixed_dc.py [--corners tt,ss] [--cells fscl_bias_1,...]
"""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from ug130 import netlist  # noqa: E402
from ug130.tools import ToolError, model_lib, need_ngspice, ngspice_values  # noqa: E402

BUILD = ROOT / "build" / "cells_dc_mixed"
P = "ug130_cml__"
SZ = tomllib.load(open(ROOT / "tech" / "sizing.toml", "rb"))
VDD = SZ["design"]["vdd"]
SWING = SZ["design"]["swing_target"]
IREF = SZ["bias"]["iref_ua"]
FET = "msky130_fd_pr__{}_01v8"


class Bad(Exception):
    pass


def subckts(cells):
    out = []
    for c in cells:
        try:
            out.append(netlist.render(P + c, pending=True))
        except (FileNotFoundError, KeyError) as e:
            raise Bad(str(e))
    return "\n".join(out)


def run(name, corner, cells, body, prints):
    """One deck: the subcircuits, the body, `op`, print of every expression; returns
    {expression: value}."""
    d = BUILD / corner
    d.mkdir(parents=True, exist_ok=True)
    deck = (f"* {name} ({corner}, 27 C, VDD {VDD} V), written by sim/cells/mixed_dc.py\n"
            f'.lib "{model_lib(corner)}" {corner}\n.temp 27\n.option gmin=1e-15\n'
            f"{subckts(cells)}\nVDD vdd 0 {VDD}\nVHI hi 0 {VDD}\nVLO lo 0 0\n{body}\n"
            ".control\nop\n" + "".join(f"print {p}\n" for p in prints) + ".endc\n.end\n")
    rc, vals = ngspice_values(deck, d, name)
    missing = [p for p in prints if p.lower() not in vals]
    if rc != 0 or missing:
        raise Bad(f"{d / (name + '.sp')}: ngspice failed or printed no value for {missing[:3]} "
                  f"(see {name}.log)")
    return {p: vals[p.lower()] for p in prints}


def bias_block():
    """The bias cell fed with Iref (tech/sizing.toml bias.iref_ua) into VBN."""
    return f"IREF vdd vbn {IREF}u\nXB vbn vbp 0 0 vdd vdd {P}fscl_bias_1\n"


def buf(inst, a, an, x, xn):
    return f"{inst} {a} {an} {x} {xn} vbn vbp 0 0 vdd vdd {P}fscl_buf_1\n"


def idn(inst, dev, kind="nfet"):
    return f"@m.{inst}.{dev}.{FET.format(kind)}[id]"


# ---- the checks: each returns (rows, failures); a row is (cell, vector, figures...) -----------

def check_bias(corner):
    """Bias cell: VBN, VBP; I1 and I2 in a loaded fscl_buf_1 (X0 hard -> X1 -> X2), alpha."""
    rows, fails = [], []
    for a, an, vec in (("hi", "lo", "X0 input 1"), ("lo", "hi", "X0 input 0")):
        body = bias_block() + buf("X0", a, an, "q0", "qb0") + buf("X1", "q0", "qb0", "q1", "qb1") \
            + buf("X2", "q1", "qb1", "q2", "qb2")
        pr = ["v(vbn)", "v(vbp)", "v(q0)", "v(qb0)", "v(q1)", "v(qb1)"] + \
            [idn("x1", f"xt{i}") for i in range(3)] + [idn("x1", f"xp{i}", "pfet") for i in range(2)]
        v = run(f"bias_{vec[-1]}", corner, ["fscl_bias_1", "fscl_buf_1"], body, pr)
        i1 = sum(v[idn("x1", f"xt{i}")] for i in range(3))
        i2 = [abs(v[idn("x1", f"xp{i}", "pfet")]) for i in range(2)]
        al = [x / i1 for x in i2]
        sw = abs(v["v(q1)"] - v["v(qb1)"])
        ok_a = 1.15 <= sum(al) / 2 <= 1.25
        ok_s = abs(sw - SWING) <= 0.1 * SWING
        rows.append(("fscl_bias_1", vec, f"VBN {v['v(vbn)']:.3f} V, VBP {v['v(vbp)']:.3f} V",
                     f"X1 I1 {i1 * 1e6:.2f} uA, I2 {i2[0] * 1e6:.2f} / {i2[1] * 1e6:.2f} uA, "
                     f"alpha {al[0]:.3f} / {al[1]:.3f} (mean {sum(al) / 2:.3f})",
                     f"X1 X/X_N {v['v(q1)']:.3f} / {v['v(qb1)']:.3f} V, swing {sw:.3f} V",
                     "OK" if ok_a and ok_s else "FAIL"))
        if not ok_a:
            fails.append(f"fscl_bias_1 {corner} {vec}: mean alpha {sum(al) / 2:.3f} outside 1.15..1.25")
        if not ok_s:
            fails.append(f"fscl_bias_1 {corner} {vec}: swing {sw:.3f} V not within 10 % of {SWING}")
    return rows, fails


def check_in(corner):
    """Input converter: A = 0 / VDD; DUT X/X_N loaded by an fscl_buf_1 (L1), whose own load is a
    second fscl_buf_1; beside it a hard-driven fscl_buf_1 (R) with the same load, for the levels."""
    rows, fails = [], []
    for vin, want in ((0.0, 0), (VDD, 1)):
        body = bias_block() + f"VA a 0 {vin}\n" + \
            f"XD a x xn vbn vbp 0 0 vdd vdd {P}fscl_in_1\n" + buf("XL1", "x", "xn", "l1", "lb1") + \
            buf("XL2", "l1", "lb1", "l2", "lb2") + \
            buf("XR", "hi" if want else "lo", "lo" if want else "hi", "r", "rb") + buf("XRL", "r", "rb", "rl", "rlb")
        pr = ["v(x)", "v(xn)", "v(l1)", "v(lb1)", "v(r)", "v(rb)", "i(vdd)"]
        v = run(f"in_{want}", corner, ["fscl_bias_1", "fscl_buf_1", "fscl_in_1"], body, pr)
        dx = v["v(x)"] - v["v(xn)"]
        dl = v["v(l1)"] - v["v(lb1)"]
        ok = (dx > 0) == bool(want) and abs(dx) >= SWING and (dl > 0) == bool(want) \
            and abs(abs(dl) - SWING) <= 0.1 * SWING
        rows.append(("fscl_in_1", f"A = {vin:g} V", f"X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V, "
                     f"X-X_N {dx:+.3f} V", f"hard-driven fscl_buf_1: {v['v(r)']:.3f} / {v['v(rb)']:.3f} V",
                     f"load's X-X_N {dl:+.3f} V", "OK" if ok else "FAIL"))
        if not ok:
            fails.append(f"fscl_in_1 {corner} A={vin:g}: X-X_N {dx:+.3f} V, load {dl:+.3f} V")
    return rows, fails


def inv(inst, a, y):
    return f"{inst} {a} {y} 0 0 vdd vdd {P}cmos_inv_1\n"


def check_out(corner):
    """Restorer: pair driven by a hard-driven fscl_buf_1 (FSCL levels), Y loaded by cmos_inv_1;
    also the input pair at the levels of a gate driven by a gate (the swing-target levels)."""
    rows, fails = [], []
    for want in (0, 1):
        body = bias_block() + buf("X0", "hi" if want else "lo", "lo" if want else "hi", "a", "an") + \
            f"XD a an y vbn vbp 0 0 vdd vdd {P}fscl_out_1\n" + inv("XL", "y", "yl") + \
            buf("X1", "a", "an", "b", "bn") + f"XD2 b bn y2 vbn vbp 0 0 vdd vdd {P}fscl_out_1\n" + inv("XL2", "y2", "yl2")
        pr = ["v(a)", "v(an)", "v(xd.o)", "v(y)", "v(yl)", "v(b)", "v(bn)", "v(y2)"]
        v = run(f"out_{want}", corner, ["fscl_bias_1", "fscl_buf_1", "fscl_out_1", "cmos_inv_1"], body, pr)
        ok = all((v[k] >= 0.9 * VDD) if want else (v[k] <= 0.1 * VDD) for k in ("v(y)", "v(y2)"))
        rows.append(("fscl_out_1", f"A = {want}", f"A/A_N {v['v(a)']:.3f} / {v['v(an)']:.3f} V: O {v['v(xd.o)']:.3f} V, "
                     f"Y {v['v(y)']:.3f} V (load out {v['v(yl)']:.3f} V)",
                     f"A/A_N {v['v(b)']:.3f} / {v['v(bn)']:.3f} V (gate-driven): Y {v['v(y2)']:.3f} V",
                     "OK" if ok else "FAIL"))
        if not ok:
            fails.append(f"fscl_out_1 {corner} A={want}: Y {v['v(y)']:.3f} / {v['v(y2)']:.3f} V")
    return rows, fails


# ---- CVSL and DSLL -------------------------------------------------------------------------

def cvsl(inst, a, an, x, xn):
    return f"{inst} {a} {an} {x} {xn} 0 0 vdd vdd {P}cvsl_inv_1\n"


def lvl(b):
    return ("hi", "lo") if b else ("lo", "hi")


def check_cvsl_inv(corner):
    """CVSL inverter: A / A_N driven from the rails (CMOS levels, the family is rail to rail),
    X / X_N loaded by a cvsl_inv_1 (L1) whose own outputs are loaded by another (L2)."""
    rows, fails = [], []
    for a in (0, 1):
        body = cvsl("XD", *lvl(a), "x", "xn") + cvsl("XL1", "x", "xn", "l1", "lb1") + \
            cvsl("XL2", "l1", "lb1", "l2", "lb2")
        pr = ["v(x)", "v(xn)", "v(l1)", "v(lb1)", "i(vdd)"]
        v = run(f"cvsl_inv_{a}", corner, ["cvsl_inv_1"], body, pr)
        want = 1 - a
        ok = _full_rail(v["v(x)"], want) and _full_rail(v["v(xn)"], 1 - want) and \
            _full_rail(v["v(l1)"], 1 - want) and _full_rail(v["v(lb1)"], want)
        rows.append(("cvsl_inv_1", f"A = {a}", f"X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V (want X = {want})",
                     f"load X/X_N {v['v(l1)']:.3f} / {v['v(lb1)']:.3f} V",
                     f"{abs(v['i(vdd)']) * 1e9:.3f} nA (3 gates)", "OK" if ok else "FAIL"))
        if not ok:
            fails.append(f"cvsl_inv_1 {corner} A={a}: X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V")
    return rows, fails


def _full_rail(v, bit):
    return v >= 0.9 * VDD if bit else v <= 0.1 * VDD


def check_cvsl_xor2(corner):
    """CVSL xor2: the four input pairs from the rails; X / X_N loaded by a cvsl_inv_1."""
    rows, fails = [], []
    for a in (0, 1):
        for b in (0, 1):
            body = f"XD {' '.join(lvl(a))} {' '.join(lvl(b))} x xn 0 0 vdd vdd {P}cvsl_xor2_1\n" + \
                cvsl("XL1", "x", "xn", "l1", "lb1")
            pr = ["v(x)", "v(xn)", "v(l1)", "v(lb1)", "v(xd.p)", "v(xd.q)", "i(vdd)"]
            v = run(f"cvsl_xor2_{a}{b}", corner, ["cvsl_inv_1", "cvsl_xor2_1"], body, pr)
            want = a ^ b
            ok = _full_rail(v["v(x)"], want) and _full_rail(v["v(xn)"], 1 - want) and \
                _full_rail(v["v(l1)"], 1 - want) and _full_rail(v["v(lb1)"], want)
            rows.append(("cvsl_xor2_1", f"A = {a}, B = {b}",
                         f"X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V (want X = {want})",
                         f"P/Q {v['v(xd.p)']:.3f} / {v['v(xd.q)']:.3f} V",
                         f"load X/X_N {v['v(l1)']:.3f} / {v['v(lb1)']:.3f} V",
                         f"{abs(v['i(vdd)']) * 1e9:.3f} nA", "OK" if ok else "FAIL"))
            if not ok:
                fails.append(f"cvsl_xor2_1 {corner} A={a} B={b}: X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V")
    return rows, fails


VREF_GEN = """* VREF generator of tech/sizing.toml [vref] (bench circuit: the same as vref_gen in
* sim/sizing/diff_tb.sp.in; not a library cell): VM = VDD/2 from two diode PMOS (body to
* source), a diode-connected replica of the DSLL clamp from VREF to VM fed by a PMOS at VBP.
.subckt vref_gen vref vbp vdd vss
XDU vm vm vdd vdd sky130_fd_pr__pfet_01v8 w={w_div} l={l_div} m={nf_div}
XDL vss vss vm vm sky130_fd_pr__pfet_01v8 w={w_div} l={l_div} m={nf_div}
XS vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w={w_src} l={l_src} m={nf_src}
XR vref vref vm vss sky130_fd_pr__nfet_01v8 w={w_cl} l={l_cl} m={nf_cl}
.ends
"""


def dsll(inst, a, an, x, xn):
    return f"{inst} {a} {an} vref {x} {xn} 0 0 vdd vdd {P}dsll_inv_1\n"


def check_dsll_inv(corner):
    """DSLL inverter, per the thesis: driven at DSLL levels by a DSLL gate (XA, itself driven
    from the rails), loaded by a DSLL gate (XL); VREF from the [vref] generator at VBP of the
    bias cell (Iref into VBN)."""
    rows, fails = [], []
    gen = VREF_GEN.format(**SZ["vref"], w_cl=SZ["dsll"]["w_cl"], l_cl=SZ["dsll"]["l_cl"],
                          nf_cl=SZ["dsll"]["nf_cl"])
    for a in (0, 1):
        # XA: in = not a, so its X (= not in) = a drives the DUT's A
        body = gen + bias_block() + "XVR vref vbp vdd 0 vref_gen\n" + \
            dsll("XA", *lvl(1 - a), "a", "an") + dsll("XD", "a", "an", "x", "xn") + \
            dsll("XL", "x", "xn", "l", "lb")
        pr = ["v(vref)", "v(xvr.vm)", "v(a)", "v(an)", "v(x)", "v(xn)", "v(l)", "v(lb)"]
        v = run(f"dsll_inv_{a}", corner, ["fscl_bias_1", "dsll_inv_1"], body, pr)
        want = 1 - a
        hi, lo = (v["v(x)"], v["v(xn)"]) if want else (v["v(xn)"], v["v(x)"])
        lhi, llo = (v["v(lb)"], v["v(l)"]) if want else (v["v(l)"], v["v(lb)"])
        ok = lo <= 0.1 * VDD and hi >= 0.5 * VDD and llo <= 0.1 * VDD and lhi >= 0.5 * VDD
        half = abs(hi - VDD / 2) <= 0.1 * VDD / 2
        rows.append(("dsll_inv_1", f"A = {a}", f"VREF {v['v(vref)']:.3f} V (VM {v['v(xvr.vm)']:.3f} V)",
                     f"A/A_N {v['v(a)']:.3f} / {v['v(an)']:.3f} V",
                     f"X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V (want X = {want})",
                     f"load X/X_N {v['v(l)']:.3f} / {v['v(lb)']:.3f} V",
                     f"{hi:.3f} V: {'yes' if half else 'NO'}", "OK" if ok else "FAIL"))
        if not ok:
            fails.append(f"dsll_inv_1 {corner} A={a}: X/X_N {v['v(x)']:.3f} / {v['v(xn)']:.3f} V, "
                         f"load {v['v(l)']:.3f} / {v['v(lb)']:.3f} V")
        if not half:
            DEVIATIONS.append(f"dsll_inv_1 {corner} A={a}: high level {hi:.3f} V, not VDD/2 = "
                              f"{VDD / 2:.2f} V +- 10 % (VREF {v['v(vref)']:.3f} V)")
    return rows, fails


DEVIATIONS = []


CHECKS = {"fscl_bias_1": check_bias, "fscl_in_1": check_in, "fscl_out_1": check_out,
          "cvsl_inv_1": check_cvsl_inv, "cvsl_xor2_1": check_cvsl_xor2, "dsll_inv_1": check_dsll_inv}
HEAD = {"fscl_bias_1": ("cell", "vector", "bias out", "in a loaded fscl_buf_1 (X1)", "levels", "verdict")}
HEAD["fscl_in_1"] = ("cell", "vector", "DUT output (loaded by fscl_buf_1)", "reference levels",
                     "load gate", "verdict")
HEAD["fscl_out_1"] = ("cell", "vector", "driven by a hard-driven fscl_buf_1", "driven by a gate-driven fscl_buf_1",
                      "verdict")
HEAD["cvsl_inv_1"] = ("cell", "vector", "DUT output (driven from the rails)", "load cvsl_inv_1",
                      "VDD current", "verdict")
HEAD["cvsl_xor2_1"] = ("cell", "vector", "DUT output (driven from the rails)", "internal nodes",
                       "load cvsl_inv_1", "VDD current", "verdict")
HEAD["dsll_inv_1"] = ("cell", "vector", "reference", "DUT input (from a DSLL gate)", "DUT output",
                      "load dsll_inv_1", "high level = VDD/2 +- 10 % (thesis)", "verdict")
CRIT = {"cvsl_inv_1": f"X = not A, X_N = A at full rail: high >= 0.9 VDD ({0.9 * VDD:.2f} V), low <= "
                      f"0.1 VDD ({0.1 * VDD:.2f} V), on the DUT and on the loading cvsl_inv_1",
        "cvsl_xor2_1": f"X = A xor B, X_N = not X at full rail (>= {0.9 * VDD:.2f} V / <= {0.1 * VDD:.2f} V) "
                       "on the DUT and on the loading cvsl_inv_1, all four input vectors",
        "dsll_inv_1": f"X = not A, X_N = A: low <= 0.1 VDD ({0.1 * VDD:.2f} V), high >= VDD/2 "
                      f"({VDD / 2:.2f} V), on the DUT and on the loading dsll_inv_1 (function). "
                      "Reported beside it, not a pass criterion: the thesis's half swing (high level "
                      "VDD/2 +- 10 %)",
"fscl_out_1": f"Y = A with VOH >= 0.9 VDD ({0.9 * VDD:.2f} V) and VOL <= 0.1 VDD ({0.1 * VDD:.2f} V), "
                      "Y loaded by cmos_inv_1",
        "fscl_in_1": "sign of X-X_N = A, |X-X_N| >= the swing target "
                     f"{SWING} V, and the loading fscl_buf_1 switches to within 10 % of the target swing",
        "fscl_bias_1": "mean alpha = I2/I1 in X1 within 1.15..1.25 and X1's swing within 10 % of "
                       f"{SWING} V; Iref = {IREF} uA into VBN"}


NOTES = """## Design notes (fixed text of sim/cells/mixed_dc.py)

- fscl_bias_1 is exactly the `fscl_bias` circuit of sim/sizing/fscl_tb.sp.in (one schematic line
  per finger). The reference current enters the reference diode's drain, which is the VBN node
  itself, so the cell has no separate IREF port: a second port on one net cannot be written in
  the SPICE schematic, and Magic's `extresist` (the sign-off's R+C extraction) crashed (exit -11,
  "Ports VBN and IREF are electrically shorted") when an IREF label was put on the VBN gate pad.
  Iref is applied to VBN (the met2 strap, or the li1 VBN gate pad on the pin grid inside the cell).
- fscl_in_1: a CMOS inverter (cmos_inv_1 devices) makes AB = not A rail to rail; an FSCL gate
  (tail, loads and PMOS sources of the sizing) is steered by the pair A / AB. Chosen over "A
  against a fixed reference" because it needs no extra reference pin and the pair is driven fully
  differentially, so the tail current is steered completely at every corner. The pair has one
  finger a side (fscl.w_pair / l_pair): driven rail to rail one finger steers all of I1 and the
  cell stays narrow enough for the latch-up tap pitch. Its VOL is ~25 mV above a hard-driven
  fscl_buf_1's (the on device works in triode), its difference stays above the 0.35 V target.
- fscl_out_1: NMOS pair on the FSCL tail (VBN), PMOS current mirror (fscl.w_src / l_src) into a
  near-rail node O, CMOS inverter (cmos_inv_1 devices) to Y. Thresholds stated: VOH >= 0.9 VDD,
  VOL <= 0.1 VDD on Y with a cmos_inv_1 load, for input pairs at the levels of a hard-driven and
  of a gate-driven fscl_buf_1. VBP passes through on its strap only (keeps the row's strap whole).
  The QA kit's switch-level function check reports `function.mismatch` (hard) on fscl_out_1: Y
  evaluates to X, because the amplifier (mirror load, bias-gated tail) is beyond switch level;
  the kit was not changed. This DC check is the functional test of that cell.
- cvsl_inv_1, cvsl_xor2_1: CVSL is rail to rail, so the DUT's input pairs come straight from the
  rails (CMOS levels) and the criterion is full rail (0.9 / 0.1 VDD) on the DUT and on its
  cvsl_inv_1 load. xor2 is the shared two-level tree (A / A_N at the bottom, nodes P / Q, B / B_N
  above), 2 PMOS / 12 NMOS fingers (6 devices of the inverter's pull-down size); P / Q in the
  table are the tree nodes (the off one floats up to about VDD - VTN through the tree).
- dsll_inv_1: driven at DSLL levels by a DSLL gate (itself driven from the rails) and loaded by a
  DSLL gate, as the thesis uses the family. VREF comes from the [vref] generator of
  tech/sizing.toml (two diode PMOS halving VDD, a diode replica of the clamp fed by a long-L
  PMOS at the bias cell's VBP), written in this bench as a subcircuit: the generator is NOT part
  of dsll_inv_1 and is not (yet) a library cell; the DSLL cell takes VREF on its own met2 strap
  (template [bias] vref_y) so one generator can serve a row. At 1.8 V the thesis's reference
  VDD/2 + VTN(body) is about VDD (VTN at VSB ~0.9 V is ~0.9 V in sky130; reports/sizing.md), so
  the clamp does not stop the high side at VDD/2: the high level settles at ~1.34..1.39 V, not
  0.9 V. The cell works as a logic gate (function criterion met, full low level, the load
  switches), but it does NOT give the thesis's half swing at 1.8 V; the table says so per vector.
"""


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--cells", default=",".join(CHECKS))
    ap.add_argument("--report", default=str(ROOT / "reports" / "cells_dc_mixed.md"))
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    for c in cells:
        if c not in CHECKS:
            print(f"sim/cells/mixed_dc.py: no DC check for cell {c}", file=sys.stderr)
            return 2
    md = ["# Mixed cells: schematic-level DC check", "",
          "Regenerated by `make cells-dc-mixed` (sim/cells/mixed_dc.py; decks and logs in "
          "build/cells_dc_mixed/<corner>/). ngspice `.op`, models `combined/sky130.lib.spice`, 27 C, "
          f"VDD = {VDD} V. Cells are the hand-written schematics of cells/spice/ rendered with "
          "tech/sizing.toml; FSCL cells are biased by ug130_cml__fscl_bias_1 with "
          f"Iref = {IREF} uA and driven / loaded by ug130_cml__fscl_buf_1.", ""]
    fails = []
    try:
        need_ngspice()              # before any deck: one line naming what is missing
        for c in cells:
            md += [f"## {c}", "", f"Criterion: {CRIT[c]}.", ""]
            md += ["| corner | " + " | ".join(HEAD[c]) + " |", "|" + "---|" * (len(HEAD[c]) + 1)]
            for corner in a.corners.split(","):
                rows, f = CHECKS[c](corner)
                fails += f
                md += [f"| {corner} | " + " | ".join(r) + " |" for r in rows]
            md.append("")
    except (Bad, ToolError, OSError) as e:
        print(f"sim/cells/mixed_dc.py: {e}", file=sys.stderr)
        return 2
    md += NOTES.splitlines() + [""]
    md += ["## Result", ""] + ([f"- FAIL: {f}" for f in fails] or ["All criteria met."]) + [""]
    if DEVIATIONS:
        md += ["Known deviation from the thesis (not a pass criterion; see the DSLL note):", ""] + \
            [f"- {d}" for d in DEVIATIONS] + [""]
    Path(a.report).write_text("\n".join(md))
    for f in fails:
        print(f"mixed_dc: FAIL {f}", file=sys.stderr)
    print(f"mixed_dc: {'FAILED' if fails else 'ok'}; report {a.report}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
