"""reports/block.md from the block sign-off results (build/block/<b>/signoff.json, written by
flow/block_signoff.py) and ORFS's own metrics (build/orfs/logs/sky130hs/<b>/base/*.json):
area, utilisation, instance counts, detailed-route DRC, antenna, DRC/LVS counts.

    python flow/block_report.py OUT.md BLOCK...
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    if not path.exists():
        print(f"block_report: {path}: missing; run make block", file=sys.stderr)
        sys.exit(2)
    return json.loads(path.read_text())


def main(argv):
    out, blocks = argv[0], argv[1:]
    rows = []
    for b in blocks:
        s = load(ROOT / "build" / "block" / b / "signoff.json")
        logs = ROOT / "build" / "orfs" / "logs" / "sky130hs" / b / "base"
        f, r = load(logs / "6_report.json"), load(logs / "5_2_route.json")
        m = s["masters"]
        logic = sum(n for c, n in m.items() if not any(k in c for k in ("fill_", "tap_", "decap_")))
        rows.append([b, f"{f['finish__design__die__area']:.0f}", f"{f['finish__design__core__area']:.0f}",
                     f"{f['finish__design__instance__area']:.0f}",
                     f"{100 * f['finish__design__instance__utilization']:.1f} %",
                     f"{logic} / {sum(n for c, n in m.items() if 'tap_' in c)} / "
                     f"{sum(n for c, n in m.items() if 'fill_' in c)}",
                     str(r["detailedroute__route__drc_errors"]),
                     str(r["detailedroute__antenna__violating__nets"]),
                     str(len(s["strap_conflicts"])), str(len(s["bias_on_supply"])),
                     str(s["magic_drc"]["count"]), str(s["klayout_drc"]["count"]), s["lvs"]["reason"]])
    hdr = ["block", "die um^2", "core um^2", "cell area um^2 (taps in, fill out)", "utilisation",
           "cells: logic+decap / tap / fill", "OpenROAD route DRC", "antenna nets",
           "edge-strap conflicts", "bias pins on supplies", "Magic drc(full)",
           "KLayout sky130A_mr (feol, beol, offgrid)", "netgen LVS"]
    L = ["# Blocks: ORFS on sky130hs with ug130_cml, signed off on the merged final GDS", "",
         "Written by `make block` (`flow/block_report.py` from `build/block/<block>/signoff.json` and "
         "ORFS's metrics); `flow/README.md` says what each check is.  Area and utilisation are ORFS's "
         "(instance area over core area, taps included, fill excluded).", "",
         "| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
    L += ["| " + " | ".join(x) + " |" for x in rows]
    Path(out).write_text("\n".join(L) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
