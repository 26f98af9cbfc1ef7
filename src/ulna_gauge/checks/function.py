"""Function: the transistor graph of the cell, extracted from its layout, evaluated at switch level for
every input combination and compared with the Liberty `function` (or the Verilog model).

Extraction (from the networkx connectivity of layout.connectivity): a gate is a piece of poly over
diff; its gate net is the net of that poly; its two terminals are the diffusion pieces (diff minus poly)
on either side; the device is a pfet where the gate lies in psdm (else in nwell when no implant is
drawn), an nfet otherwise. Nets are named by the pin labels (the LEF pin shapes where a pin has no
label).

Static CMOS (every output without a complement partner): ternary switch-level simulation from all
nets X. A transistor is on (nfet gate 1, pfet gate 0), off, or maybe (gate X). A net takes value v when
it has a path of on transistors to a source of value v (rail or input) and no path of on-or-maybe
transistors to a source of the other value; with no possible path at all it floats (Z). Iterated to a
fixed point. A diode-connected device from a net to a driven net only gives that net the driven value
when nothing else drives it (the tie cells' gate node). Tri-state outputs (Liberty three_state true) must float.

Differential current steering (outputs O and O_N both pins): complement inputs I_N are driven with
!I. Bias nets (--bias regex, default VB[NP]...) switch their devices on. Devices whose gate is a bias
net, a rail, one of their own terminals (diode load) or an output (cross-coupled load) are loads and
sources; the others steer. A tail is VGND or a net tied to VGND by a bias-gated nfet. The branch of an
output conducts when a path of on steering devices runs from the output to a tail without crossing a
rail or another output; that output is LOW and its partner HIGH (the sign of O - O_N). Neither or
both branches conducting is a mismatch too.

Differential pair with a current-mirror load (single-ended output, e.g. the FSCL-to-CMOS restorer):
recognised in the transistor graph as a diode-connected pfet (gate net D, terminals D and a power
rail) whose gate net D also gates another pfet from a power rail to a node O (O not D, not a rail).
Where static simulation leaves O at X, the branches of D and O are evaluated as above (a path of on
steering devices to a tail; the mirror pfets, gated by D, are loads). Only D's branch conducting:
the mirror copies the tail current into O's side, whose pair device is off, so O is HIGH. Only O's
branch conducting: O is LOW (the diode side carries nothing). Neither or both: O stays X. O is
then driven with that value and the static simulation continues downstream (the restoring
inverter); whatever still comes out X is a mismatch."""
from __future__ import annotations

import itertools
import re
from collections import defaultdict

import klayout.db as db

from . import Ctx, lef_region
from ..logic import evaluate, names, spec_from_liberty, ExprError

CHECK = "function"
MAX_INPUTS = 12
BIAS_RX = r"^VB[NP]\w*$"
POWER_NAMES = ("VPWR", "VDD", "KAPWR", "VPWRIN", "LOWLVPWR")
GROUND_NAMES = ("VGND", "VSS")


class Circuit:
    def __init__(self, devs, pin_nets, rails, label_pts):
        self.devs = devs            # list of (type 'n'/'p', gate, a, b, Box)
        self.pin_nets = pin_nets    # pin name -> net id
        self.rails = rails          # net id -> 0/1
        self.label_pts = label_pts  # pin name -> db.Point


def extract(ctx: Ctx, pins):
    g, net = ctx.g, ctx.net
    polys = net.polys
    sd = [(k, p) for (L, k), p in polys.items() if L == "sd"]
    po = [(k, p) for (L, k), p in polys.items() if L == "poly"]
    gates = (g.r("poly") & g.r("diff")).merged()
    psdm, nsdm, nwell = g.r("psdm"), g.r("nsdm"), g.r("nwell")
    devs = []
    for gp in gates.each():
        gr = db.Region(gp)
        gb = gp.bbox()
        ring = gr.sized(1)
        pk = [k for k, p in po if p.bbox().overlaps(gb) and not (db.Region(p) & gr).is_empty()]
        terms = [k for k, p in sd if p.bbox().touches(gb) and not db.Region(p).interacting(ring).is_empty()
                 and not (db.Region(p) & ring).is_empty()]
        if not pk or len(terms) < 2:
            continue            # a gate with diffusion on one side only does not switch anything
        gate = net.comp_of[("poly", pk[0])]
        if not (gr & psdm).is_empty():
            t = "p"
        elif not (gr & nsdm).is_empty():
            t = "n"
        else:
            t = "p" if not (gr & nwell).is_empty() else "n"
        tn = sorted({net.comp_of[("sd", k)] for k in terms})
        for a, b in itertools.combinations(tn, 2):
            devs.append((t, gate, a, b, gb))
    # pin nets: labels, else LEF pin shapes
    pin_nets, pts = {}, {}
    lab = {}
    for (text, metal, x, y), is_top in sorted(zip(g.labels, g.label_top), key=lambda z: not z[1]):
        lab.setdefault(text, db.Point(x, y))
    top = {t for (t, *_), is_top in zip(g.labels, g.label_top) if is_top}
    for p in pins:
        if p in top:            # a hierarchical cell: the pin is named by its own labels, not its subcells'
            comps = set()
            for (t, metal, x, y), is_top in zip(g.labels, g.label_top):
                if t == p and is_top:
                    pt = db.Point(x, y)
                    probe = db.Region(db.Box(pt, pt).enlarged(1, 1))
                    for (L, k), poly in polys.items():
                        if L == metal and poly.bbox().enlarged(1, 1).contains(pt) and \
                                not db.Region(poly).interacting(probe).is_empty():
                            comps.add(net.comp_of[(L, k)])
        else:
            comps = set(net.label_nets.get(p, ()))
        if not comps and ctx.m is not None and p in ctx.m.pins:
            for (L, k), poly in polys.items():
                r = lef_region(ctx.m.pins[p].shapes, L, g.dbu)
                if not r.is_empty() and not (r & db.Region(poly)).is_empty():
                    comps.add(net.comp_of[(L, k)])
        if comps:
            pin_nets[p] = comps
            if p in lab:
                pts[p] = lab[p]
            else:
                pts[p] = polys[next(n for n in net.components[next(iter(comps))] if n[0] != "cut")].bbox().center()
    return devs, pin_nets, pts


class _UF:
    def __init__(self):
        self.p = {}

    def find(self, x):
        p = self.p
        while p.get(x, x) != x:
            p[x] = p.get(p[x], p[x])
            x = p[x]
        return x

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[ra] = rb


def _settle(devs, fixed, val, nets, optimistic):
    weak = defaultdict(set)        # diode-connected device to a driven net: a weak default (tie cells)
    for t, gt, a, b, _b in devs:
        if gt in (a, b) and gt not in fixed:
            o = b if gt == a else a
            if o in fixed:
                weak[gt].add(fixed[o])
    for _ in range(2 * len(nets) + 3):
        on, maybe = _UF(), _UF()
        src_on, src_may = [], []
        for t, gt, a, b, _b in devs:
            if gt in weak and gt in (a, b) and (a in fixed or b in fixed):
                continue
            gv = val.get(gt, "X")
            if gv in ("X", "Z"):
                if optimistic:
                    continue
                st = "m"
            else:
                st = "on" if (gv == 1) == (t == "n") else "off"
            if st == "off":
                continue
            fa, fb = a in fixed, b in fixed
            if fa and fb:
                continue
            if fa or fb:
                s, o = (a, b) if fa else (b, a)
                src_may.append((o, fixed[s]))
                if st == "on":
                    src_on.append((o, fixed[s]))
                continue
            maybe.union(a, b)
            if st == "on":
                on.union(a, b)
        s_on, s_may = defaultdict(set), defaultdict(set)
        for o, v in src_on:
            s_on[on.find(o)].add(v)
        for o, v in src_may:
            s_may[maybe.find(o)].add(v)
        new = dict(val)
        for n in nets:
            pm, ps = s_may.get(maybe.find(n), set()), s_on.get(on.find(n), set())
            if not pm:
                new[n] = next(iter(weak[n])) if len(weak.get(n, ())) == 1 else "Z"
            elif len(pm) == 1 and ps == pm:
                new[n] = next(iter(pm))
            else:
                new[n] = "X"
        if new == val:
            return val, True
        val = new
    return val, False


def simulate(devs, fixed):
    """switch-level simulation: fixed net -> 0/1; returns net -> 0/1/'X'/'Z'.

    First ternary (maybe devices may conduct). Where nets stay X only because pass networks gated by
    still-unknown nets couple them (e.g. transmission-gate XORs), a second pass starts from that state
    with unknown-gated devices open and iterates; its result is taken only if it is a fixed point in
    which every gate net is 0 or 1, i.e. an exact, self-consistent evaluation with no unknown device."""
    nets = {n for d in devs for n in d[1:4]} - set(fixed)
    val = {n: "X" for n in nets}
    val.update(fixed)
    val, _ = _settle(devs, fixed, val, nets, False)
    if all(val[n] != "X" for n in nets):
        return val
    opt, ok = _settle(devs, fixed, dict(val), nets, True)
    if ok and all(opt.get(d[1], "X") in (0, 1) for d in devs) and all(opt[n] != "X" for n in nets):
        return opt
    return val


def steer(devs, fixed, supply, values, outs, bias, ground):
    """current-steering evaluation: output net -> True when its branch conducts to a tail.
    fixed: every driven net (rails and inputs: a path does not cross them); supply: rail nets"""
    rails = set(fixed)
    load = set()
    for i, (t, gt, a, b, _bx) in enumerate(devs):
        if gt in bias or gt in supply or gt in (a, b) or gt in outs:
            load.add(i)
    tails = set(ground)
    for i, (t, gt, a, b, _bx) in enumerate(devs):
        if t == "n" and gt in bias:
            if a in ground:
                tails.add(b)
            if b in ground:
                tails.add(a)
    adj = defaultdict(list)
    for i, (t, gt, a, b, _bx) in enumerate(devs):
        if i in load:
            continue
        gv = values.get(gt, "X")
        if gv in (0, 1) and (gv == 1) == (t == "n"):
            adj[a].append(b)
            adj[b].append(a)
    res = {}
    for o in outs:
        seen, stack, hit = {o}, [o], False
        while stack and not hit:
            n = stack.pop()
            for m in adj[n]:
                if m in tails:
                    hit = True
                    break
                if m in seen or m in rails or m in outs:
                    continue
                seen.add(m)
                stack.append(m)
        res[o] = hit
    return res


def mirrors(devs, supply):
    """current-mirror loads: list of (diode net D, output net O) -- a pfet with gate D between D and a
    supply net, and another pfet with gate D between a supply net and O (O not D, not a supply)"""
    diode = set()
    for t, gt, a, b, _bx in devs:
        if t == "p" and gt in (a, b) and (b if gt == a else a) in supply:
            diode.add(gt)
    out = []
    for d in sorted(diode):
        for t, gt, a, b, _bx in devs:
            if t != "p" or gt != d or d in (a, b):
                continue
            if len({a, b} & supply) == 1:
                o = b if a in supply else a
                if (d, o) not in out:
                    out.append((d, o))
    return out


def resolve_mirrors(devs, fixed, supply, values, bias, ground):
    """drive the output node of every mirror-loaded pair that static simulation leaves X by which pair
    branch conducts, then re-simulate downstream. Returns (values, notes: output net -> reason)"""
    notes = {}
    mir = mirrors(devs, supply)
    if not mir:
        return values, notes
    fixed = dict(fixed)
    for _ in range(len(mir) + 1):
        new = {}
        for d, o in mir:
            if o in fixed or values.get(o, "X") != "X":
                continue
            br = steer(devs, fixed, supply, values, {d, o}, bias, ground)
            if br[d] != br[o]:
                new[o] = 0 if br[o] else 1
            else:
                notes[o] = "mirror-loaded pair: " + ("both branches conduct" if br[d] else
                                                     "neither branch conducts")
        if not new:
            break
        for o in new:
            notes.pop(o, None)
        fixed.update(new)
        values = simulate(devs, fixed)
    return values, notes


def _fmt(env, order):
    return " ".join(f"{k}={env[k]}" for k in order)


def get_spec(ctx):
    if ctx.lib is not None:
        return spec_from_liberty(ctx.lib, getattr(ctx, "lib_path", "Liberty"))
    vm = getattr(ctx, "verilog", None)
    return vm


def run(ctx: Ctx):
    out = []
    try:
        sp = get_spec(ctx)
    except ExprError as e:
        return [ctx.f(CHECK, "function.unreadable", "", None, "hard", f"function does not parse: {e}")]
    if sp is None:
        if ctx.m is not None and any(p.is_signal and p.direction.upper().startswith("OUTPUT")
                                     for p in ctx.m.pins.values()):
            return [ctx.f(CHECK, "function.no_model", "", None, "info",
                          "no Liberty cell or Verilog model (--lib/--verilog): function not checked")]
        return out
    if not sp.outputs:
        return out
    if sp.skip:
        return [ctx.f(CHECK, "function.skipped", "", None, "info", sp.skip)]
    bias_rx = re.compile(getattr(ctx.tech, "bias_pattern", None) or BIAS_RX)
    power = set(sp.power) | {p for p in POWER_NAMES}
    ground = set(sp.ground) | {p for p in GROUND_NAMES}
    ins = [i for i in sp.inputs if not bias_rx.match(i)]
    bias_pins = [i for i in sp.inputs if bias_rx.match(i)]
    outs = list(sp.outputs)
    devs, pin_nets, pts = extract(ctx, list(power | ground) + sp.inputs + outs)
    fixed_rail = {}
    for p in power:
        for n in pin_nets.get(p, ()):
            fixed_rail[n] = 1
    for p in ground:
        for n in pin_nets.get(p, ()):
            if fixed_rail.get(n) == 1:
                out.append(ctx.f(CHECK, "function.rails_shorted", "", pts.get(p), "hard",
                                 f"{p} is on the same net as a power rail"))
            fixed_rail[n] = 0
    gnd_nets = {n for n, v in fixed_rail.items() if v == 0}
    supply_nets = {n for n, v in fixed_rail.items() if v == 1}
    bias = {n for p in bias_pins for n in pin_nets.get(p, ())}
    # complement pairs
    comp_in = {i: i[:-2] for i in ins if i.endswith("_N") and i[:-2] in ins}
    free = [i for i in ins if i not in comp_in]
    pairs = {o: o + "_N" for o in outs if o + "_N" in outs}
    diff_outs = set(pairs) | set(pairs.values())
    for p in ins + outs + bias_pins:
        if p not in pin_nets:
            out.append(ctx.f(CHECK, "function.pin_missing", "", None, "hard",
                             f"pin {p} of {sp.source} is on no layout net (no label, no LEF pin shape on a conductor)"))
    seen = {}
    for p in ins + outs + bias_pins:
        for n in pin_nets.get(p, ()):
            if n in fixed_rail and p in ins + bias_pins:
                out.append(ctx.f(CHECK, "function.pins_shorted", "", pts.get(p), "hard",
                                 f"input {p} is on a supply rail net"))
            if n in seen and seen[n] != p:
                out.append(ctx.f(CHECK, "function.pins_shorted", "", pts.get(p), "hard",
                                 f"pins {seen[n]} and {p} are on one layout net"))
            seen.setdefault(n, p)
    if len(free) > MAX_INPUTS:
        return out + [ctx.f(CHECK, "function.skipped", "", None, "info",
                            f"{len(free)} inputs: more than {MAX_INPUTS}, not enumerated")]
    worst = {}
    count = defaultdict(int)
    for vec in itertools.product((0, 1), repeat=len(free)):
        env = dict(zip(free, vec))
        for i, t in comp_in.items():
            env[i] = 1 - env[t]
        fixed = dict(fixed_rail)
        for p, v in env.items():
            for n in pin_nets.get(p, ()):
                fixed.setdefault(n, v)
        values = simulate(devs, fixed)
        values, mnotes = resolve_mirrors(devs, fixed, supply_nets, values, bias, gnd_nets)
        got = {}
        for o in outs:
            ns = pin_nets.get(o)
            if not ns:
                continue
            vs = {values.get(n, "Z") for n in ns}
            got[o] = vs.pop() if len(vs) == 1 else "X"
            if got[o] == "X" and mnotes:
                got[o + "#note"] = "; ".join(sorted(set(mnotes.values())))
        for o, on in pairs.items():
            if o not in pin_nets or on not in pin_nets:
                continue
            no, nn = next(iter(pin_nets[o])), next(iter(pin_nets[on]))
            br = steer(devs, fixed, set(fixed_rail), values, {no, nn}, bias, gnd_nets)
            if br[no] == br[nn]:
                got[o] = got[on] = "X"
                why = "both branches conduct" if br[no] else "neither branch conducts"
            else:
                got[o], got[on] = (0, 1) if br[no] else (1, 0)
                why = f"the {o if br[no] else on} branch conducts"
            got[o + "#why"] = got[on + "#why"] = why
        for o, (e, text) in sp.outputs.items():
            if o not in got:
                continue
            try:
                want = evaluate(e, env)
            except KeyError as k:
                return out + [ctx.f(CHECK, "function.unreadable", "", None, "hard",
                                    f"function of {o} in {sp.source} uses {k}, which is not an input")]
            if o in sp.three_state and evaluate(sp.three_state[o][0], env):
                want = "Z"
            if o not in diff_outs and got[o] != want:
                count[o] += 1
                worst.setdefault(o, (env, got[o], want, text, "static", got.get(o + "#note", "")))
            elif o in diff_outs and got[o] != want:
                count[o] += 1
                worst.setdefault(o, (env, got[o], want, text, got.get(o + "#why", ""), ""))
    order = free
    for o, (env, g_, w, text, how, note) in worst.items():
        mode = ("static CMOS" + (f"; {note}" if note else "")) if how == "static" else f"current steering: {how}"
        out.append(ctx.f(CHECK, "function.mismatch", "", pts.get(o), "hard",
                         f"output {o} at {_fmt(env, order)}: layout gives {g_} ({mode}), {sp.source} function "
                         f"'{text}' gives {w}; {count[o]} of {2 ** len(free)} vectors differ"))
    return out
