"""Adder measurement (issue 7, `make measure`): the routed adder8 (ug130_cml FSCL, sky130hs) and the
routed hdfa8 (8 x sky130_fd_sc_hd__fa_1, sky130hd), each Magic-extracted flat from its final GDS
with R and C (ug130.tools.magic_extract mode 'rc': extresist's resistor network with the C-only
extraction's capacitors, each counted once; README "Parasitic extraction"), simulated in ngspice at
tt, 1.8 V, 25 C under the same vectors and load: A = 11111111, B = 00000000, CI stepped 0 -> 1 and
back, 10 fF on every output (S[7:0], CO).  The carry nets are found in the extracted netlist by
connectivity (CI -> carry of bit 0 -> ... -> carry out), never by guessed names.

    python sim/block/measure.py --out build/measure --report reports/adder8.md
"""
import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ug130 import tools
from ug130.template import ROOT

VDD = 1.8
TEMP = 25
CLOAD = 10e-15
T_UP, T_DOWN, T_END, WIN = 3e-9, 18e-9, 33e-9, 15e-9   # CI edges, end, energy window
TRISE = 50e-12
RES = ROOT / "build" / "orfs" / "results"
BLOCKS = {
    "adder8": dict(gds=RES / "sky130hs/adder8/base/6_final.gds", defn=RES / "sky130hs/adder8/base/6_final.def",
                   lef=[ROOT / "lib/ug130_cml.lef"], carry="ug130_cml__fscl_facarry_1",
                   conv_in="ug130_cml__fscl_in_1", conv_out="ug130_cml__fscl_out_1",
                   ci="CI", ci_n="CI_N", co="CO", co_n="CO_N"),
    "hdfa8": dict(gds=RES / "sky130hd/hdfa8/base/6_final.gds", defn=RES / "sky130hd/hdfa8/base/6_final.def",
                  lef=[tools.PDK_ROOT / tools.PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"],
                  carry="sky130_fd_sc_hd__fa_1", ci="CIN", co="COUT"),
}


def die(path, msg):
    print(f"measure: {path}: {msg}", file=sys.stderr)
    sys.exit(2)


def parse(path, top, ext):
    """The flat R+C netlist of a block (tools.magic_extract mode 'rc') and the .ext it came from:
    (top ports, {instance: (cell, {pin: net})}, {net: probe node}).  Magic names the instances
    of the final GDS `<cell>_<n>` and keeps each instance pin as a label `<instance>.<pin>` of
    its net (an `equiv` line of the .ext); the nets are the C-only netlist's names.  A net's probe
    node is the net's own name where the R network kept it, else its first subnode by name."""
    from ug130 import pex
    try:
        ports, body = pex.read_subckt(path, top)
        _, nets = pex.c_only_nets(Path(path).with_name(f"{top}.c.spice"), top)
    except pex.PexError as e:
        die(path, str(e))
    try:
        alias = pex.read_aliases(ext, nets)
    except pex.PexError as e:
        die(ext, str(e))
    insts = {}
    for name, net in sorted({**{n: n for n in nets}, **alias}.items()):
        inst, dot, pin = name.rpartition(".")
        m = re.fullmatch(r"(.+)_\d+", inst)
        if dot and m:
            insts.setdefault(inst, (m.group(1), {}))[1][pin] = net
    nodes = {}
    for ln in body:
        w = ln.split()
        for x in (w[1:3] if w[0][0] in "RrCc" else pex.x_nodes(w)):
            n = pex.net_of(x, nets, alias)
            if n is not None:
                nodes.setdefault(n, set()).add(x)
    probe = {n: (n if n in v else sorted(v)[0]) for n, v in nodes.items()}
    return ports, insts, probe


def carry_chain(path, top, b, ext):
    """Probe nodes: [(p, n)] for the carry into bit 0 .. 7 (the carry cell's CI pins) and the carry
    out (the carry-out cell's CO pins), following CI -> ... -> CO by connectivity."""
    ports, insts, probe = parse(path, top, ext)
    pin = {k: pins for k, (c, pins) in insts.items()}
    carries = {k for k, (c, _) in insts.items() if c == b["carry"]}
    if "conv_in" in b:   # CI -> fscl_in_1 -> c0
        cin = [k for k, (c, _) in insts.items() if c == b["conv_in"] and pin[k].get("A") == "CI"]
        if len(cin) != 1:
            die(path, f"{len(cin)} input converters on CI")
        net = pin[cin[0]]["X"]
    else:
        net = "CI"
    chain, seen = [], set()
    for bit in range(8):
        nxt = [k for k in carries - seen if pin[k].get(b["ci"]) == net]
        if len(nxt) != 1:
            die(path, f"bit {bit}: {len(nxt)} carry cells on the carry net {net}")
        k = nxt[0]
        seen.add(k)
        chain.append((pin[k][b["ci"]], pin[k].get(b.get("ci_n"))))
        net = pin[k][b["co"]]
        last = k
    chain.append((pin[last][b["co"]], pin[last].get(b.get("co_n"))))
    for pn in chain:
        for n in pn:
            if n and n not in probe and n not in ports:
                die(path, f"carry net {n} has no node in the netlist")
    return ports, [tuple(n if (n is None or n in ports) else probe[n] for n in pn) for pn in chain]


def area(defn, lefs):
    sizes = {}
    for lef in lefs:
        for m in re.finditer(r"MACRO (\S+).*?SIZE (\S+) BY (\S+)", Path(lef).read_text(), re.S):
            sizes[m.group(1)] = float(m.group(2)) * float(m.group(3))
    text = Path(defn).read_text()
    u = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    x0, y0, x1, y1 = (float(v) / u for v in re.search(r"DIEAREA \( (\S+) (\S+) \) \( (\S+) (\S+) \)", text).groups())
    logic = phys = adder = 0.0
    for inst, cell in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", text.split("COMPONENTS", 1)[1].split("END COMPONENTS")[0], re.M):
        a = sizes.get(cell, 0.0)
        if re.search(r"fill|tap|decap", cell):
            phys += a
        else:
            logic += a
        if re.search(r"facarry|fasum|__fa_", cell):
            adder += a
    return dict(die=(x1 - x0) * (y1 - y0), die_wh=(x1 - x0, y1 - y0), logic=logic, phys=phys, adder=adder)


def deck(name, netlist, top_ports, probes, iref_ua):
    m = ["* " + name + ": extracted (Magic R+C) block, tt 1.8 V 25 C",
         f'.lib "{tools.model_lib("tt")}" tt',
         f".include {netlist}", f".temp {TEMP}", ".option method=gear klu",
         f"Vdd VPWR 0 {VDD}", "Vss VGND 0 0"]
    outer = {"VPWR": "VPWR", "VDD": "VPWR", "VGND": "VGND", "VSS": "VGND", "CI": "ci_src"}
    conn = [outer.get(p, p) for p in top_ports]
    if "VPWR" not in conn or "VGND" not in conn:
        die(netlist, f"no supply port in {top_ports}")
    m.append("Xdut " + " ".join(conn) + " " + name)
    m.append(f"Vci ci_src 0 PWL(0 0 {T_UP} 0 {T_UP + TRISE} {VDD} {T_DOWN} {VDD} {T_DOWN + TRISE} 0)")
    for i in range(8):
        m.append(f"Va{i} A[{i}] 0 {VDD}")
        m.append(f"Vb{i} B[{i}] 0 0")
        m.append(f"Cs{i} S[{i}] 0 {CLOAD}")
    m.append(f"Cco CO 0 {CLOAD}")
    if "IREF" in top_ports:
        m.append(f"Iref VPWR IREF {iref_ua}u")
    def node(x):
        return outer.get(x, x) if x in top_ports else f"xdut.{x}"

    saves = " ".join(f"v({node(x)})" for pn in probes for x in pn if x)
    def lvl(pn):
        return "0" if pn[1] else f"{VDD / 2}"
    c = [".control", "set num_threads=1", f"save i(vdd) {saves}", f"tran 5p {T_END} 0 5p",
         f"meas tran idc avg i(vdd) from={T_UP - 1e-9} to={T_UP - 0.1e-9}",
         f"meas tran idc2 avg i(vdd) from={T_DOWN - 1e-9} to={T_DOWN - 0.1e-9}",
         f"meas tran imax max i(vdd) from={T_UP} to={T_UP + WIN}",
         f"meas tran imin min i(vdd) from={T_UP} to={T_UP + WIN}",
         f"meas tran imax2 max i(vdd) from={T_DOWN} to={T_DOWN + WIN}",
         f"meas tran imin2 min i(vdd) from={T_DOWN} to={T_DOWN + WIN}",
         f"meas tran q_up integ i(vdd) from={T_UP} to={T_UP + WIN}",
         f"meas tran q_dn integ i(vdd) from={T_DOWN} to={T_DOWN + WIN}"]
    for k, (p, n) in enumerate(probes):
        # quoted names: ngspice reads the '/' of a hierarchical node as a division otherwise
        c.append(f'let d{k} = v("{node(p)}")' + (f' - v("{node(n)}")' if n else ""))
        c.append(f"meas tran tr{k} when d{k}={lvl((p, n))} rise=1 from={T_UP}")
        c.append(f"meas tran tf{k} when d{k}={lvl((p, n))} fall=1 from={T_DOWN}")
    c += ["quit", ".endc", ".end"]
    return "\n".join(m + c) + "\n"


def run(name, b, out, iref_ua):
    for f in (b["gds"], b["defn"]):
        if not f.exists():
            die(f, "missing; route the block first (make measure does)")
    w = out / name
    net = tools.magic_extract(b["gds"], name, w / "extract", mode="rc")
    top_ports, probes = carry_chain(net, name, b, w / "extract" / f"{name}.ext")
    rc, v = tools.ngspice_values(deck(name, net, top_ports, probes, iref_ua), w, name)
    need = ["idc", "imax", "imin", "q_up", "q_dn"] + [f"tr{k}" for k in range(9)] + [f"tf{k}" for k in range(9)]
    miss = [k for k in need if k not in v]
    if rc != 0 or miss:
        die(w / f"{name}.log", f"ngspice exit {rc}, missing {miss}")
    idc = -v["idc"]                                   # current drawn from Vdd (> 0)
    spike = max(abs(-v[k] - idc) for k in ("imax", "imin", "imax2", "imin2"))
    res = dict(
        name=name, probes=probes,
        d_rise=(v["tr8"] - v["tr0"]) / 8, d_fall=(v["tf8"] - v["tf0"]) / 8,
        bits_rise=[v[f"tr{k+1}"] - v[f"tr{k}"] for k in range(8)],
        bits_fall=[v[f"tf{k+1}"] - v[f"tf{k}"] for k in range(8)],
        idc=idc, idc2=-v["idc2"], spike=spike,
        e_up=-v["q_up"] * VDD, e_dn=-v["q_dn"] * VDD,
        area=area(b["defn"], b["lef"]))
    stat = (idc + res["idc2"]) / 2 * VDD * WIN      # static energy: mean of the two states' currents
    res["e_up_dyn"] = res["e_up"] - stat
    res["e_dn_dyn"] = res["e_dn"] - stat
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", required=True)
    ap.add_argument("--report", required=True)
    a = ap.parse_args(argv)
    # every tool and kit file of the two runs, before either starts
    tools.need_magic()
    tools.need_ngspice()
    for b in BLOCKS.values():
        for f in b["lef"]:
            tools.need_file(f, "cell LEF of a measured block")
    sizing = ROOT / "tech" / "sizing.toml"
    iref_ua = tomllib.load(open(sizing, "rb"))["bias"]["iref_ua"]
    out = Path(a.out).resolve()
    with ThreadPoolExecutor(2) as ex:
        futs = {n: ex.submit(run, n, b, out, iref_ua) for n, b in BLOCKS.items()}
        r = {n: f.result() for n, f in futs.items()}
    import json
    (out / "results.json").write_text(json.dumps(r, indent=1, default=str) + "\n")
    Path(a.report).write_text(report(r, iref_ua))
    print(Path(a.report).read_text())
    return 0


def report(r, iref_ua):
    f, h = r["adder8"], r["hdfa8"]
    ps = lambda x: f"{x * 1e12:.0f}"
    def row(lbl, fn):
        return f"| {lbl} | {fn(f)} | {fn(h)} |"
    L = ["# adder8: 8-bit carry-ripple adders, routed and extracted, measured side by side", "",
         "Generated by `make measure` (`sim/block/measure.py`); measured figures only.", "",
         f"**Corner:** sky130A `tt` models, VDD = {VDD} V, {TEMP} C.  **Load:** {CLOAD * 1e15:.0f} fF on every output "
         "(S[7:0], CO) of both blocks.  **Vectors:** A = 11111111, B = 00000000 (ideal DC sources), CI an ideal "
         f"step 0 -> 1 at {T_UP * 1e9:.0f} ns and 1 -> 0 at {T_DOWN * 1e9:.0f} ns ({TRISE * 1e12:.0f} ps edges).", "",
         "**Method:** each block is the final GDS of its OpenROAD-flow-scripts run (adder8: `make block-adder8`, ug130_cml on "
         "sky130hs; hdfa8: 8 x `sky130_fd_sc_hd__fa_1` in a ripple chain, `flow/hdfa8/`, stock sky130hd platform), "
         "Magic-extracted flat with R and C (`extresist`'s resistor network carrying the capacitors of the C-only "
         "extraction, each counted once: README, \"Parasitic extraction\"), the routing included, and simulated "
         "in ngspice (transient, 5 ps maximum step, gear, KLU sparse solver: the flat netlists hold 17 000 resistors).  "
         "Carry delay per bit = (t(carry out of bit 7) - t(carry into bit 0)) / 8, the carry nets found in the "
         "extracted netlist by connectivity: adder8 at the zero crossing of the differential carry "
         "(v(c) - v(c_n)) probed on the carry cells' CI/CI_N pins (bit 0's carry comes from the CI converter) "
         "and on bit 7's CO/CO_N pins; hdfa8 at VDD/2 on fa_1 CIN of bit 0 and COUT of bit 7.  "
         f"Static current: mean supply current over the 0.9 ns before the CI edge.  Peak spike: largest |I(VDD) - I_DC| "
         f"within {WIN * 1e9:.0f} ns after either CI edge.  Energy per addition: VDD x integral of I(VDD) over the "
         f"{WIN * 1e9:.0f} ns after the CI edge (total, i.e. one addition every {WIN * 1e9:.0f} ns; and dynamic: the total less VDD x {WIN * 1e9:.0f} ns x the mean of the static currents before and after the addition, the two carry states drawing slightly different static currents).  The spike is measured on the block's one supply: in adder8 it includes the CMOS stages of the 17 input converters and of the 9 output restorers (S[7:0] and CO all switch under these vectors), not the FSCL core alone.  "
         f"adder8 is biased by its own fscl_bias_1 with Iref = {iref_ua} uA (tech/sizing.toml bias.iref_ua), drawn from VDD "
         "and counted in its supply current.", "",
         "| | adder8 (ug130_cml FSCL, sky130hs) | hdfa8 (sky130_fd_sc_hd__fa_1, sky130hd) |", "|---|---|---|",
         row("carry delay per bit, CI rising (ps)", lambda x: ps(x["d_rise"])),
         row("carry delay per bit, CI falling (ps)", lambda x: ps(x["d_fall"])),
         row("per-bit delays, CI rising, bit 0..7 (ps)", lambda x: " ".join(ps(t) for t in x["bits_rise"])),
         row("static supply current (uA), CI = 0 / CI = 1", lambda x: f"{x['idc'] * 1e6:.4g} / {x['idc2'] * 1e6:.4g}"),
         row("peak supply-current spike (uA)", lambda x: f"{x['spike'] * 1e6:.1f}"),
         row("energy per addition, CI rising, total / dynamic (pJ)", lambda x: f"{x['e_up'] * 1e12:.3f} / {x['e_up_dyn'] * 1e12:.3f}"),
         row("energy per addition, CI falling, total / dynamic (pJ)", lambda x: f"{x['e_dn'] * 1e12:.3f} / {x['e_dn_dyn'] * 1e12:.3f}"),
         row("die (um x um, um^2)", lambda x: f"{x['area']['die_wh'][0]:.2f} x {x['area']['die_wh'][1]:.2f}, {x['area']['die']:.0f}"),
         row("logic cell area (um^2; without taps, fill)", lambda x: f"{x['area']['logic']:.0f}"),
         row("adder cells only (um^2; facarry + fasum, or fa_1)", lambda x: f"{x['area']['adder']:.0f}"),
         "", "adder8's cells: 8 fscl_facarry_1 + 8 fscl_fasum_1, 17 fscl_in_1 (A, B, CI), 9 fscl_out_1 (S, CO) and one "
         "fscl_bias_1; its logic area includes the converters and the bias cell, hdfa8's is 8 fa_1 only.", "",
         "## The thesis, for context (1994, 1 um MOSIS level-3, HSPICE; not comparable numbers)", "",
         "Table 4.2, one full adder: static CMOS 0.70 ns carry propagation, 1.03 mW at max. frequency, PDP 0.72 pJ, "
         "2374 uA current spike; FSCL 0.56 ns, 1.53 mW, 0.85 pJ, 13 uA (I1 = 95 uA, alpha = 1.2, 0.5 V swing). "
         "Section 4.7, 8-bit carry-ripple adder with vectors 11111111 + 00000000 and a stepped carry-in: FSCL "
         "fastest, up to 27 % faster than static CMOS; FSCL static current 3.6 mA for the whole adder; supply "
         "current spikes of the other families more than two orders of magnitude above FSCL's (Figs. 4.21-4.23, "
         "figures not in the text copy).", ""]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tools.ToolError, OSError) as e:
        print(f"measure: {e}", file=sys.stderr)
        sys.exit(2)
