"""Parasitic R+C netlists that count each capacitance once (issue 13).

Magic's `extresist` moves every coupling capacitor of a net it splits to the substrate (it adds
the coupling value to both nets' ground capacitance, for its delay estimate), and `ext2spice
extresist on` keeps the original coupling capacitor as well: the R+C netlist it writes carries each
net's coupling capacitance twice (fscl_buf_1's X: 3.24 fF against 1.86 fF C-only).  The same
happens inside `extract do resistance`, Magic's newer path (tests/test_pex.py).

So the R+C netlist is put together here from two outputs of one Magic run on one flat extraction
(`tools.magic_extract(..., mode="rc")`):
  - the C-only netlist (`ext2spice cthresh 0`, flat): every capacitor, coupling and to substrate,
    once; its devices and nets are the reference;
  - `extresist`'s resistor network: its resistors from `<top>.res.ext` itself, the devices with
    their terminals moved to subnodes from the netlist `ext2spice extresist on` writes (whose own
    resistor list leaves some out, and whose capacitors are dropped).  Every net must come out
    as one piece of resistors; merge refuses a net that falls apart.
Every C-only capacitor is then spread over the subnodes of the one of its two nets that has
fewer of them, in proportion to the capacitance `extresist` gave each subnode (its share of the
net's area and perimeter), each piece going to the nearest subnode of the other net (by the
subnodes' coordinates; a net of one node takes them all).  Each net's total, and each pair's
coupling, is then the C-only value exactly.
"""
import math
import re
from pathlib import Path

_SUFFIX = re.compile(r"\.[tn]\d+$")
_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


# The gates of tests/test_pex.py and of every R+C extraction (tools.magic_extract, mode "rc"):
RC_REL = 0.02       # each net's R+C total against its C-only total (issue 13)
HAND_REL = 0.10     # a test structure's C-only and R+C totals against the hand computation


class PexError(RuntimeError):
    pass


def mismatches(ref, got, rel):
    """[(net, ref, got)] of the nets whose totals differ by more than `rel` (relative to ref),
    or that one side lacks (its value None)."""
    out = []
    for n in sorted(set(ref) | set(got)):
        r, g = ref.get(n), got.get(n)
        if r is None or g is None or abs(g - r) > rel * abs(r):
            out.append((n, r, g))
    return out


def value(text, where):
    """A SPICE value (`0.3f`, `1.2e-15`, `12.5`) in SI units."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if m is None:
        raise PexError(f"{where}: not a SPICE value: {text!r}")
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        scale = 1e6
    elif unit[:1] in _UNIT:
        scale = _UNIT[unit[:1]]
    else:
        scale = 1.0
    return float(m.group(1)) * scale


def read_subckt(path, top):
    """(ports, element lines) of `.subckt top` in a SPICE file, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise PexError(f"{path}: cannot read netlist ({e.strerror})")
    lines, ports, inside = [], None, False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        lines.append(raw)
    body = []
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == top:
            ports, inside = [x for x in w[2:] if "=" not in x], True
        elif inside and w[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(ln.split("$")[0].rstrip())
    raise PexError(f"{path}: no complete .subckt {top}")


def capacitors(path, top):
    """[(node a, node b, farads)] of the C lines of `.subckt top`."""
    _, body = read_subckt(path, top)
    out = []
    for ln in body:
        w = ln.split()
        if w[0][0] in "Cc":
            if len(w) < 4:
                raise PexError(f"{path}: capacitor line without a value: {ln!r}")
            out.append((w[1], w[2], value(w[3], path)))
    return out


def x_nodes(words):
    """The nodes of an X line (split into words): every word after the name that is not a
    parameter, less the last one (the subcircuit or model)."""
    return [x for x in words[1:] if "=" not in x][:-1]


def c_only_nets(conly, top):
    """(ports, set of net names) of `.subckt top` in a C-only netlist: its ports, the nodes of its
    devices and of its capacitors.  The R+C netlist's nodes are subnodes or aliases of these."""
    ports, body = read_subckt(conly, top)
    nets = set(ports)
    for ln in body:
        w = ln.split()
        if w[0][0] in "Xx":
            nets.update(x_nodes(w))
        elif w[0][0] in "Cc":
            nets.update(w[1:3])
    return ports, nets


def net_of(node, nets, alias=None):
    """The C-only net a node of the R+C netlist belongs to: `X.t3` and `X.n0` are subnodes of
    `X`, `a_237_61.t0` of `a_237_61#`; a name of `nets` is its own net; `alias` (read_aliases)
    maps the other names Magic knows a net by (a flattened cell's `inst.PIN` labels) to it."""
    for cand in (node, _SUFFIX.sub("", node)):
        for c in (cand, cand + "#"):
            if c in nets:
                return c
            if alias and c in alias:
                return alias[c]
    return None


class Groups:
    """Union-find over names: the nodes joined by resistors, the names of one node."""
    def __init__(self):
        self.parent = {}

    def find(self, x):
        p = self.parent
        p.setdefault(x, x)
        while p[x] != x:
            p[x] = p[p[x]]
            x = p[x]
        return x

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def substrate_names(ext):
    """The names of the substrate node in a Magic .ext file (its `substrate` line)."""
    ext = Path(ext)
    try:
        return {ln.split()[1].strip('"') for ln in ext.read_text().splitlines()
                if ln.startswith("substrate ") and len(ln.split()) > 1}
    except OSError as e:
        raise PexError(f"{ext}: cannot read extraction ({e.strerror})")


def read_aliases(ext, nets):
    """{name: net of `nets`} from the `node` and `equiv` lines of a Magic .ext file: every name
    of a node that the C-only netlist calls by another name."""
    ext = Path(ext)
    try:
        text = ext.read_text()
    except OSError as e:
        raise PexError(f"{ext}: cannot read extraction ({e.strerror})")
    uf = Groups()
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 3 and w[0] == "equiv":
            uf.join(w[1].strip('"'), w[2].strip('"'))
    groups = {}
    for n in list(uf.parent):
        groups.setdefault(uf.find(n), set()).add(n)
    alias = {}
    for members in groups.values():
        named = sorted(m for m in members if m in nets)
        if len(named) > 1:
            raise PexError(f"{ext}: one node has several names in the C-only netlist: {named}")
        if named:
            alias.update({m: named[0] for m in members})
    return alias


def net_caps(path, top, nets=None, strict=True, alias=None):
    """{net: total capacitance in farads} of `.subckt top`: every capacitor counted once at each
    of its two nets (subnodes folded into their net, see net_of; a capacitor whose two ends are
    the same net is left out).  `nets`: the names to fold into (default: the nodes as written);
    a node of none of them is an error, or with strict=False its own net."""
    tot = {}
    for a, b, c in capacitors(path, top):
        na = net_of(a, nets, alias) if nets else a
        nb = net_of(b, nets, alias) if nets else b
        if not strict:
            na, nb = na or a, nb or b
        if na is None or nb is None:
            raise PexError(f"{path}: node {a if na is None else b!r} belongs to no net of the reference")
        if na == nb:
            continue
        tot[na] = tot.get(na, 0.0) + c
        tot[nb] = tot.get(nb, 0.0) + c
    return tot


def read_res_ext(path):
    """([(subnode, capacitance, (x, y))], [(node, node, ohms as written)]) of an `extresist`
    .res.ext file, in file order (a node name may come twice)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise PexError(f"{path}: cannot read extresist output ({e.strerror})")
    nodes, res = [], []
    for ln in text.splitlines():
        w = ln.split()
        try:
            if w[:1] == ["rnode"]:
                nodes.append((w[1].strip('"'), float(w[3]), (float(w[4]), float(w[5]))))
            elif w[:1] == ["resist"]:
                float(w[3])
                res.append((w[1].strip('"'), w[2].strip('"'), w[3]))
        except (ValueError, IndexError):
            raise PexError(f"{path}: bad {w[0]} line {ln!r}")
    return nodes, res


def _weights(net, subnodes, by_net):
    """[(subnode, weight, (x, y) or None)] of a net, weights summing to 1."""
    subs = subnodes.get(net)
    if not subs:
        # a net of no device terminal nor resistor (the substrate of a structure without devices,
        # a floating wire) keeps the name and the node the C-only netlist gives it
        nodes = by_net.get(net) or {net}
        return [(net if net in nodes else sorted(nodes)[0], 1.0, None)]
    total = sum(max(c, 0.0) for _, c, _ in subs)
    if total > 0:
        return [(n, max(c, 0.0) / total, xy) for n, c, xy in subs]
    # no capacitance on any subnode (a substrate or well net): all of it on the net's own name
    root = [s for s in subs if _SUFFIX.sub("", s[0]) == s[0]] or subs[:1]
    return [(root[0][0], 1.0, root[0][2])]


def _nearest(xy, nodes):
    if xy is None or len(nodes) == 1:
        return nodes[0][0]
    best = min(nodes, key=lambda n: (math.inf if n[2] is None else math.dist(xy, n[2]), n[0]))
    return best[0]


def merge(conly, rnet, res_ext, top, out, ext=None):
    """Write `out`: the devices of the R network netlist `rnet`, the resistors of `res_ext`, and
    every capacitor of the C-only netlist `conly` spread over the subnodes.  `ext`:
    the flat .ext file both came from, for the other names of a net (a port that `extresist`
    calls by another label of its net is renamed to the C-only name).  The ports are written in
    the C-only netlist's order.  Returns {net: total farads} of the written netlist, which must be
    the C-only totals within RC_REL."""
    ports_c, nets = c_only_nets(conly, top)
    ports_r, body_r = read_subckt(rnet, top)
    ccaps = capacitors(conly, top)
    alias = read_aliases(ext, nets) if ext else {}
    rename = {}
    for p in ports_r:
        n = net_of(p, nets, alias)
        if n is None:
            raise PexError(f"{rnet}: port {p!r} belongs to no net of {conly}")
        if n != p:
            rename[p] = n
    if sorted(rename.get(p, p) for p in ports_r) != sorted(ports_c):
        raise PexError(f"{rnet}: ports {ports_r} differ from the C-only netlist's {ports_c}")

    def ren(words):
        return [rename.get(x, x) for x in words]
    # devices from the netlist ext2spice wrote; resistors from extresist's own file: ext2spice
    # leaves out the resistors of a node it knows by another name (in a flattened block, the
    # substrate's network where the substrate is the ground net), which cut VGND into islands
    # Magic writes its elements in an order that changes from run to run (and sums some values
    # in that order): devices, resistors and capacitors are written here in a sorted order, so
    # that one layout gives one netlist and ngspice one result.
    sub, resist = read_res_ext(res_ext)
    devices, rnet_nodes = [], set(ports_c)
    for ln in body_r:
        w = ren(ln.split())
        if w[0][0] in "Xx":
            rnet_nodes.update(x_nodes(w))
            devices.append(" ".join(w[1:]))
    keep = [f"X{k} {d}" for k, d in enumerate(sorted(devices))]
    uf = Groups()
    res = set()
    for a, b, v in resist:
        a, b = sorted((rename.get(a, a), rename.get(b, b)))
        if a != b:
            res.add((a, b, float(v), v))
    for k, (a, b, _, v) in enumerate(sorted(res)):
        keep.append(f"R{k} {a} {b} {v}")
        rnet_nodes.update((a, b))
        uf.join(a, b)
    by_net = {}
    for n in rnet_nodes:
        net = net_of(n, nets, alias)
        if net is None:
            raise PexError(f"{rnet}: node {n!r} belongs to no net of {conly}")
        by_net.setdefault(net, set()).add(n)
    # Every net one piece of resistors.  The one exception: extresist does not model the
    # substrate's tie to a ground net through the taps (in a flattened block the substrate is that
    # net: `equiv` in the .ext); a piece made of the substrate's own subnodes (the device bodies)
    # is joined to the net's main piece at one node, as the C-only and LVS netlists have it.
    subst = substrate_names(ext) if ext else set()
    join = {}
    for net, nodes in sorted(by_net.items()):
        pieces = {}
        for n in sorted(nodes):
            pieces.setdefault(uf.find(n), []).append(n)
        if len(pieces) == 1:
            continue
        main = max(pieces.values(), key=lambda p: (len(p), net in p, sorted(p)))
        to = net if net in main else sorted(main)[0]
        for piece in pieces.values():
            if piece is main:
                continue
            if not all(_SUFFIX.sub("", n) in subst for n in piece):
                raise PexError(f"{res_ext}: net {net} falls apart into {len(pieces)} pieces in the "
                               f"resistor network (one of {len(piece)} nodes holds {piece[0]})")
            join.update({n: to for n in piece})
    if join:
        joined = []
        for ln in keep:
            w = [join.get(x, x) for x in ln.split()]
            if w[0][0] in "Rr" and w[1] == w[2]:
                continue
            joined.append(" ".join(w))
        keep = joined
        rnet_nodes = {join.get(n, n) for n in rnet_nodes}
    merged = {}
    for n, c, xy in sub:
        n = rename.get(n, n)
        n = join.get(n, n)
        if n not in rnet_nodes:
            # a subnode of no resistor and no device terminal (a lone port point): the net's
            # other nodes carry its share
            continue
        c0, xy0 = merged.get(n, (0.0, xy))
        merged[n] = (c0 + float(f"{c:.4g}"), min(xy0, xy))   # extresist's last digits vary
    subnodes = {}
    for n, (c, xy) in sorted(merged.items()):
        net = net_of(n, nets, alias)
        if net is None:
            raise PexError(f"{res_ext}: subnode {n!r} belongs to no net of {conly}")
        subnodes.setdefault(net, []).append((n, c, xy))
    w_of = {}
    pieces = {}

    def add(a, b, c):
        if a == b or c == 0:
            return
        key = (a, b) if a < b else (b, a)
        pieces[key] = pieces.get(key, 0.0) + c

    for a, b, c in sorted((*sorted((a, b)), c) for a, b, c in ccaps):
        wa = w_of.setdefault(a, _weights(a, subnodes, by_net))
        wb = w_of.setdefault(b, _weights(b, subnodes, by_net))
        if (len(wb), b) < (len(wa), a):
            wa, wb = wb, wa
        # spread over the net of fewer subnodes, each piece to the nearest subnode of the other
        # net (a signal net's coupling to a supply grid lands where the signal runs)
        for n, w, xy in wa:
            add(n, _nearest(xy, wb), c * w)
    lines = [f"* {top}: R network of Magic's extresist ({Path(rnet).name}) with the capacitors of the",
             f"* C-only extraction ({Path(conly).name}) spread over its subnodes (ug130.pex.merge)",
             "", f".subckt {top} {' '.join(ports_c)}"]
    lines += keep
    for k, ((a, b), c) in enumerate(sorted(pieces.items())):
        lines.append(f"C{k} {a} {b} {c * 1e15:.6g}f")
    lines.append(".ends")
    Path(out).write_text("\n".join(lines) + "\n")
    got, ref = net_caps(out, top, nets, alias=alias), net_caps(conly, top)
    bad = mismatches(ref, got, RC_REL)
    if bad:
        n, r, g = bad[0]
        raise PexError(f"{out}: net {n} carries {g} F against {r} F in the C-only netlist "
                       f"({len(bad)} nets off by more than {RC_REL:.0%})")
    return got
