"""reports/block.md from the block sign-off results (build/block/<b>/signoff.json, written by
flow/block_signoff.py) and ORFS's own metrics (build/orfs/logs/sky130hs/<b>/base/*.json):
area, utilisation, instance counts, routed wire length and vias, detailed-route DRC, antenna,
DRC/LVS counts.

    python flow/block_report.py OUT.md BLOCK...

tests/test_block.py writes the table again into a temporary folder and compares it, cell by
cell, with the committed reports/block.md (`table`, `differences`).
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

HEADER = ["block", "die um^2", "core um^2", "cell area um^2 (taps in, fill out)", "utilisation",
          "cells: logic+decap / tap / fill", "routed wire um", "vias", "OpenROAD route DRC",
          "antenna nets", "edge-strap conflicts", "bias pins on supplies", "Magic drc(full)",
          "KLayout sky130A_mr (feol, beol, offgrid)", "netgen LVS"]


def inputs(block, root=ROOT):
    """The build files one row is made from: sign-off result, ORFS finish and route metrics."""
    logs = Path(root) / "build" / "orfs" / "logs" / "sky130hs" / block / "base"
    return {"signoff": Path(root) / "build" / "block" / block / "signoff.json",
            "finish": logs / "6_report.json", "route": logs / "5_2_route.json"}


def load(path):
    if not path.exists():
        print(f"block_report: {path}: missing; run make block", file=sys.stderr)
        sys.exit(2)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        print(f"block_report: {path}: not JSON ({e})", file=sys.stderr)
        sys.exit(2)


def row(block, root=ROOT):
    src = inputs(block, root)
    s, f, r = load(src["signoff"]), load(src["finish"]), load(src["route"])
    m = s["masters"]
    logic = sum(n for c, n in m.items() if not any(k in c for k in ("fill_", "tap_", "decap_")))
    return [block, f"{f['finish__design__die__area']:.0f}", f"{f['finish__design__core__area']:.0f}",
            f"{f['finish__design__instance__area']:.0f}",
            f"{100 * f['finish__design__instance__utilization']:.1f} %",
            f"{logic} / {sum(n for c, n in m.items() if 'tap_' in c)} / "
            f"{sum(n for c, n in m.items() if 'fill_' in c)}",
            str(r["detailedroute__route__wirelength"]), str(r["detailedroute__route__vias"]),
            str(r["detailedroute__route__drc_errors"]),
            str(r["detailedroute__antenna__violating__nets"]),
            str(len(s["strap_conflicts"])), str(len(s["bias_on_supply"])),
            str(s["magic_drc"]["count"]), str(s["klayout_drc"]["count"]), s["lvs"]["reason"]]


def render(rows):
    L = ["# Blocks: ORFS on sky130hs with ug130_cml, signed off on the merged final GDS", "",
         "`make block` writes this table to `build/block/block.md` (`flow/block_report.py` from "
         "`build/block/<block>/signoff.json` and ORFS's metrics); `flow/README.md` says what each "
         "check is.  Area and utilisation are ORFS's (instance area over core area, taps included, "
         "fill excluded); wire length and vias are the detailed router's (`5_2_route.json`).  Two "
         "runs from clean give this table exactly (`flow/README.md`, \"Pinned runs\"): "
         "`tests/test_block.py` writes it again from the run of `make test` and requires every cell "
         "to be equal; `make block-report` copies a new one here.", "",
         "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    L += ["| " + " | ".join(x) + " |" for x in rows]
    return "\n".join(L) + "\n"


def table(text):
    """{(block, column): cell} from a report written by render(); ValueError on a bad table."""
    lines = [ln for ln in text.splitlines() if ln.startswith("|")]
    if len(lines) < 2:
        raise ValueError("no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    cells = {}
    for ln in lines[2:]:
        vals = [c.strip() for c in ln.strip("|").split("|")]
        if len(vals) != len(head):
            raise ValueError(f"row has {len(vals)} cells, header {len(head)}: {ln}")
        for h, v in zip(head[1:], vals[1:]):
            cells[(vals[0], h)] = v
    return cells


def differences(committed, rebuilt):
    """Every (block, column) whose cell differs or exists in one table only, one line each."""
    a, b = table(committed), table(rebuilt)
    out = []
    for k in sorted(set(a) | set(b)):
        if a.get(k) != b.get(k):
            out.append(f"{k[0]} / {k[1]}: committed {a.get(k, '(none)')!r}, rebuilt {b.get(k, '(none)')!r}")
    return out


def main(argv):
    if len(argv) < 2:
        print("usage: block_report.py OUT.md BLOCK...", file=sys.stderr)
        return 2
    out, blocks = argv[0], argv[1:]
    Path(out).write_text(render([row(b) for b in blocks]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
