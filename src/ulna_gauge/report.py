"""Per-cell yield report (Markdown + CSV + JSON) and the one-line library summary."""
from __future__ import annotations

import csv
import json
import os
from collections import Counter, defaultdict

# Yield model: Y(cell) = prod over findings k of (1 - p_k); p by rule (first matching prefix).
# A ranking model with penalties we chose, not foundry defect data.
P_MODEL = [
    ("contacts.single_cut", 5e-4, "a node hangs on one cut where a second would fit (open-contact risk)"),
    ("pin_access.single", 1e-3, "a pin with a single track-grid access point (router has one choice)"),
    ("relaxed.", 1e-4, "a spacing below our relaxed rule but at or above the kit minimum"),
    ("", 5e-2, "any other hard finding (a rule, abutment, well, LEF or access fault)"),
]


def p_of(f):
    if f.severity == "info" and not f.rule.startswith("pin_access.single"):
        return 0.0
    for pre, p, _ in P_MODEL:
        if f.rule.startswith(pre):
            return p
    return 0.0


def model_text():
    lines = ["Yield model: Y = prod_k (1 - p_k) over a cell's findings, with"]
    for pre, p, why in P_MODEL:
        lines.append(f"- p = {p:g} for `{pre or '(other hard)'}*`: {why}")
    lines.append("- p = 0 for other info findings. These p are our stated ranking weights, not foundry defect data.")
    return "\n".join(lines)


def write_all(out_dir, findings, cells, cell_times, meta, md_path=None):
    by_cell = defaultdict(list)
    for f in findings:
        by_cell[f.cell].append(f)
    checks = meta["checks"]
    rows = []
    for c in cells:
        fs = by_cell.get(c, [])
        y = 1.0
        for f in fs:
            y *= 1.0 - p_of(f)
        cnt = Counter(f.check for f in fs)
        rows.append(dict(cell=c, hard=sum(f.severity == "hard" for f in fs),
                         relaxed=sum(f.severity == "relaxed" for f in fs),
                         info=sum(f.severity == "info" for f in fs),
                         yield_=round(y, 6), seconds=round(cell_times.get(c, 0.0), 3),
                         **{f"n_{k}": cnt.get(k, 0) for k in checks}))
    with open(os.path.join(out_dir, "findings.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "check", "rule", "layer", "x_um", "y_um", "severity", "message"])
        for f in findings:
            w.writerow([f.cell, f.check, f.rule, f.layer, f.x, f.y, f.severity, f.message])
    with open(os.path.join(out_dir, "findings.json"), "w") as fh:
        json.dump([f.as_dict() for f in findings], fh, indent=1)
    with open(os.path.join(out_dir, "cells.csv"), "w", newline="") as fh:
        if rows:
            w = csv.DictWriter(fh, fieldnames=list(rows[0].keys()))
            w.writeheader()
            w.writerows(rows)
    n_hard = sum(f.severity == "hard" for f in findings)
    n_rel = sum(f.severity == "relaxed" for f in findings)
    n_info = sum(f.severity == "info" for f in findings)
    clean = sum(1 for r in rows if r["hard"] == 0)
    ys = sorted(r["yield_"] for r in rows)
    med = ys[len(ys) // 2] if ys else 1.0
    summary = (f"{meta['library']}: {len(cells)} cells, {clean} without hard findings; findings hard {n_hard}, "
               f"relaxed {n_rel}, info {n_info}; median cell yield {med:.4f}; {meta['seconds']:.1f} s")
    with open(os.path.join(out_dir, "summary.json"), "w") as fh:
        json.dump(dict(meta, summary=summary, hard=n_hard, relaxed=n_rel, info=n_info, clean_cells=clean), fh, indent=1)
    md = markdown(findings, rows, meta, summary)
    with open(os.path.join(out_dir, "report.md"), "w") as fh:
        fh.write(md)
    if md_path:
        os.makedirs(os.path.dirname(md_path) or ".", exist_ok=True)
        with open(md_path, "w") as fh:
            fh.write(md)
    return summary


def markdown(findings, rows, meta, summary):
    L = [f"# ulna-gauge QA: {meta['library']}", "", f"**{summary}**", "",
         f"Inputs: GDS `{meta['gds']}`, LEF `{meta['lef']}`"
         + (f", Liberty `{meta['lib']}`" if meta.get("lib") else "")
         + (f", tech `{meta['tech']}`" if meta.get("tech") else "") + ".",
         f"Checks: {', '.join(meta['checks'])}. Tap model: cells matching `/{meta['tap_pattern']}/`, "
         f"every {meta['tap_pitch']} um, reach {meta['tap_reach']} um.", "",
         "## Findings by check and rule", "", "| check | rule | severity | findings | cells |", "|---|---|---|---|---|"]
    agg = defaultdict(lambda: [0, set()])
    for f in findings:
        k = (f.check, f.rule, f.severity)
        agg[k][0] += 1
        agg[k][1].add(f.cell)
    for (c, r, s), (n, cs) in sorted(agg.items(), key=lambda kv: -kv[1][0]):
        L.append(f"| {c} | `{r}` | {s} | {n} | {len(cs)} |")
    L += ["", "## Yield", "", model_text(), ""]
    bins = [(1.0, 1.0), (0.999, 1.0), (0.99, 0.999), (0.95, 0.99), (0.9, 0.95), (0.0, 0.9)]
    L += ["| cell yield | cells |", "|---|---|"]
    ys = [r["yield_"] for r in rows]
    L.append(f"| = 1 | {sum(1 for y in ys if y >= 1.0)} |")
    for lo, hi in bins[1:]:
        L.append(f"| [{lo}, {hi}) | {sum(1 for y in ys if lo <= y < hi)} |")
    worst = sorted(rows, key=lambda r: r["yield_"])[:15]
    L += ["", "Lowest-yield cells:", "", "| cell | yield | hard | relaxed | info |", "|---|---|---|---|---|"]
    for r in worst:
        L.append(f"| {r['cell']} | {r['yield_']:.4f} | {r['hard']} | {r['relaxed']} | {r['info']} |")
    L += ["", "Per-cell figures: `cells.csv`; every finding: `findings.csv` / `findings.json` beside this report.", ""]
    return "\n".join(L)
