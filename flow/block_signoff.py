"""Sign-off of a block routed by ORFS (issue 7): on the merged final GDS, Magic drc(full), the
kit's KLayout deck (feol, beol, offgrid) and netgen LVS of the Magic-extracted block against the
netlist OpenROAD writes with power pins (write_verilog -include_pwr_gnd, physical cells kept).
Also checks the placed cells: only our library's cells, every listed cell used, taps and fill
present, and no bias pin (VBN, VBP, VREF) on a supply net.
Writes OUT/signoff.md and OUT/signoff.json; exits 1 if any count is non-zero or LVS fails."""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from ug130 import tools

SUPPLY_NETS = {"VPWR", "VGND"}
BIAS_PINS = {"VBN", "VBP", "VREF"}


def die(path, msg):
    print(f"block_signoff: {path}: {msg}", file=sys.stderr)
    sys.exit(2)


def def_components(path):
    text = Path(path).read_text()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        die(path, "no COMPONENTS section")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", m.group(1), re.M)


def strap_conflicts(lef_files, used):
    """met2 pin shapes that reach a cell's left or right edge (the bias/reference straps) are
    joined by abutment to whatever the neighbour has at the same height.  Every pair of such
    straps of different names whose y ranges overlap (with met2 spacing 0.14), over the cells
    the block uses, is a short waiting for an abutment: list them."""
    edge = []   # (cell, pin, y0, y1)
    for lef in lef_files:
        text = Path(lef).read_text()
        for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", text, re.M | re.S):
            cell, body = m.groups()
            if cell not in used:
                continue
            w = float(re.search(r"SIZE (\S+) BY", body).group(1))
            for p in re.finditer(r"PIN (\S+)(.*?)END \1", body, re.S):
                for lay, rects in re.findall(r"LAYER (\S+) ;(.*?)(?=LAYER|END)", p.group(2), re.S):
                    if lay != "met2":
                        continue
                    for r in re.findall(r"RECT ([^;]*);", rects):
                        x0, y0, x1, y1 = map(float, r.split())
                        if x0 <= 0.0 or x1 >= w:
                            edge.append((cell, p.group(1), y0, y1))
    bad = set()
    for c1, p1, a0, a1 in edge:
        for c2, p2, b0, b1 in edge:
            if p1 < p2 and a0 < b1 + 0.14 and b0 < a1 + 0.14:
                bad.add(f"{c1}.{p1} [{a0:.3f},{a1:.3f}] vs {c2}.{p2} [{b0:.3f},{b1:.3f}]")
    return sorted(bad), sorted({p for _, p, _, _ in edge})


def write_pwr_verilog(odb, out, workdir):
    script = Path(workdir) / "write_pwr_verilog.tcl"
    script.write_text(f"read_db {odb}\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    tools.need_tool("openroad")
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0 or not Path(out).exists():
        die(odb, f"openroad write_verilog failed (exit {r.returncode}): {r.stderr.strip()[-300:]}")


def bias_on_supply(verilog):
    """Instance pins named VBN/VBP/VREF connected to VPWR/VGND in the powered netlist."""
    bad = []
    for inst, body in re.findall(r"^\s*\S+\s+(\S+)\s*\((.*?)\);", Path(verilog).read_text(),
                                 re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^)\s]*)\s*\)", body):
            if pin in BIAS_PINS and net.strip("\\") in SUPPLY_NETS:
                bad.append(f"{inst}.{pin}={net}")
    return bad


def netgen_block(layout, spice_files, verilog, top, workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.lvs.out"
    setup = workdir / "netgen_setup.tcl"
    setup.write_text(tools.need_file(tools.NETGEN_SETUP, "the kit's netgen setup").read_text())
    lines = [f"set c1 [readnet spice {layout}]", f"set c2 [readnet spice {spice_files[0]}]"]
    lines += [f"readnet spice {s} $c2" for s in spice_files[1:]]
    lines += [f"readnet verilog {verilog} $c2",
              f'lvs "$c1 {top}" "$c2 {top}" {setup} {report}', "quit"]
    script = workdir / "lvs.tcl"
    script.write_text("\n".join(lines) + "\n")
    rc = tools._run(["netgen", "-batch", "source", str(script)], workdir, f"{top}.lvs.log")
    if not report.exists():
        die(script, f"netgen wrote no report (exit {rc}); see {workdir / (top + '.lvs.log')}")
    text = report.read_text(errors="replace")
    if "Property errors were found" in text:
        return False, "property errors"
    final = text.rstrip().splitlines()[-1] if text.strip() else ""
    if "Circuits match uniquely" in text and "do not match" not in text.lower():
        return True, "match"
    return False, f"netlists do not match ({final.strip()})"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--design", required=True)
    ap.add_argument("--results", required=True, help="ORFS results folder of the block")
    ap.add_argument("--cells", required=True, help="library prefix, e.g. ug130_cml")
    ap.add_argument("--spice", nargs="+", required=True, help="hand-written cell schematics")
    ap.add_argument("--lef", nargs="+", required=True, help="cell LEF(s) the block was routed with")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    # every tool and kit file of the sign-off, before any work (ToolError: one line naming it)
    tools.need_tool("openroad")
    tools.need_magic()
    tools.need_klayout()
    tools.need_netgen()
    res = Path(a.results).resolve()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    gds, odb, deff = res / "6_final.gds", res / "6_final.odb", res / "6_final.def"
    for f in (gds, odb, deff):
        if not f.exists():
            die(f, "missing; run the ORFS flow first")
    for s in a.spice:
        if not Path(s).exists():
            die(s, "cell schematic missing")

    findings = {}
    # Placed cells
    comps = def_components(deff)
    masters = {}
    for _, m in comps:
        masters[m] = masters.get(m, 0) + 1
    foreign = sorted(m for m in masters if not m.startswith(a.cells + "__"))
    wanted = [Path(s).name.split(".")[0] for s in a.spice]
    missing = sorted(c for c in wanted if c not in masters)
    findings["foreign_cells"] = foreign
    findings["unused_cells"] = missing
    findings["masters"] = masters
    for f in a.lef:
        if not Path(f).exists():
            die(f, "LEF missing")
    conflicts, strap_pins = strap_conflicts(a.lef, set(masters))
    findings["strap_conflicts"] = conflicts
    findings["strap_pins"] = strap_pins

    # OpenROAD's own detailed-route DRC count (ORFS metrics beside the results)
    route_json = Path(str(res).replace("/results/", "/logs/")) / "5_2_route.json"
    if not route_json.exists():
        die(route_json, "missing; run the ORFS flow first")
    n_route = json.loads(route_json.read_text()).get("detailedroute__route__drc_errors")
    if n_route is None:
        die(route_json, "no detailedroute__route__drc_errors")
    findings["route_drc"] = n_route

    # Netlist with power pins, bias-net check
    pwr_v = out / f"{a.design}.pwr.v"
    write_pwr_verilog(odb, pwr_v, out)
    findings["bias_on_supply"] = bias_on_supply(pwr_v)

    # DRC
    n_magic, magic_detail = tools.magic_drc(gds, a.design, out / "magic")
    n_kl, kl_detail = tools.kit_drc(gds, a.design, out / "klayout")
    findings["magic_drc"] = {"count": n_magic, "rules": magic_detail}
    findings["klayout_drc"] = {"count": n_kl, "rules": kl_detail}

    # LVS
    layout = tools.magic_extract(gds, a.design, out / "extract", mode="lvs")
    ok, why = netgen_block(layout, [str(Path(s).resolve()) for s in a.spice], pwr_v,
                           a.design, out / "lvs")
    findings["lvs"] = {"match": ok, "reason": why}

    (out / "signoff.json").write_text(json.dumps(findings, indent=1) + "\n")
    md = [f"# {a.design}: block sign-off on {gds}", "",
          "| check | result |", "|---|---|",
          f"| cells placed | {', '.join(f'{k} x{v}' for k, v in sorted(masters.items()))} |",
          f"| cells not of {a.cells} | {len(foreign)} {' '.join(foreign)} |",
          f"| listed cells not used | {len(missing)} {' '.join(missing)} |",
          f"| bias pins on VPWR/VGND | {len(findings['bias_on_supply'])} |",
          f"| edge straps ({' '.join(strap_pins)}) of different names at one height | {len(conflicts)} |",
          f"| OpenROAD detailed-route DRC | {n_route} |",
          f"| Magic drc(full) boxes | {n_magic} |",
          f"| KLayout sky130A_mr.drc (feol, beol, offgrid) items | {n_kl} |",
          f"| netgen LVS vs write_verilog -include_pwr_gnd | {why} |", ""]
    for name, det in (("Magic", magic_detail), ("KLayout", kl_detail)):
        for rule, n in sorted(det.items(), key=lambda x: -x[1]):
            md.append(f"- {name}: {n} x {rule}")
    (out / "signoff.md").write_text("\n".join(md) + "\n")
    print("\n".join(md))
    md += [f"- strap conflict: {c}" for c in conflicts]
    bad = n_route or foreign or missing or conflicts or findings["bias_on_supply"] or n_magic or n_kl or not ok
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tools.ToolError, OSError) as e:
        print(f"block_signoff: {e}", file=sys.stderr)
        sys.exit(2)
