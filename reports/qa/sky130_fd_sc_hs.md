# ulna-gauge QA: sky130_fd_sc_hs

**sky130_fd_sc_hs: 390 cells, 4 without hard findings; findings hard 1002, relaxed 0, info 460; median cell yield 0.9007; 93.9 s**

Inputs: GDS `/opt/orfs/flow/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, LEF `/opt/orfs/flow/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, Liberty `/opt/orfs/flow/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib`, tech `/opt/orfs/flow/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef`.
Checks: grid, lef_vs_layout, contacts, pin_access, abutment, wells, relaxed, function. Tap model: cells matching `/tap(vpwrvgnd)?_\d+$|__tap_\d+$|_tap$/`, every 14.0 um, reach 15.0 um.

## Findings by check and rule

| check | rule | severity | findings | cells |
|---|---|---|---|---|
| lef_vs_layout | `lef.pin_unlabelled` | hard | 768 | 384 |
| pin_access | `pin_access.single` | info | 398 | 232 |
| pin_access | `pin_access.none` | hard | 173 | 142 |
| function | `function.skipped` | info | 62 | 62 |
| lef_vs_layout | `lef.obs_missing` | hard | 41 | 15 |
| lef_vs_layout | `lef.pin_not_covered` | hard | 17 | 11 |
| contacts | `contacts.single_cut` | hard | 3 | 3 |

## Yield

Yield model: Y = prod_k (1 - p_k) over a cell's findings, with
- p = 0.0005 for `contacts.single_cut*`: a node hangs on one cut where a second would fit (open-contact risk)
- p = 0.001 for `pin_access.single*`: a pin with a single track-grid access point (router has one choice)
- p = 0.0001 for `relaxed.*`: a spacing below our relaxed rule but at or above the kit minimum
- p = 0.05 for `(other hard)*`: any other hard finding (a rule, abutment, well, LEF or access fault)
- p = 0 for other info findings. These p are our stated ranking weights, not foundry defect data.

| cell yield | cells |
|---|---|
| = 1 | 4 |
| [0.999, 1.0) | 0 |
| [0.99, 0.999) | 0 |
| [0.95, 0.99) | 2 |
| [0.9, 0.95) | 217 |
| [0.0, 0.9) | 167 |

Lowest-yield cells:

| cell | yield | hard | relaxed | info |
|---|---|---|---|---|
| sky130_fd_sc_hs__sdfrtp_2 | 0.5393 | 12 | 0 | 3 |
| sky130_fd_sc_hs__sdfrtp_1 | 0.6628 | 8 | 0 | 2 |
| sky130_fd_sc_hs__sdfrtp_4 | 0.6628 | 8 | 0 | 2 |
| sky130_fd_sc_hs__dfrbp_1 | 0.6976 | 7 | 0 | 2 |
| sky130_fd_sc_hs__dfrtn_1 | 0.6976 | 7 | 0 | 2 |
| sky130_fd_sc_hs__dfrtp_2 | 0.6976 | 7 | 0 | 2 |
| sky130_fd_sc_hs__sdfrbp_2 | 0.6976 | 7 | 0 | 2 |
| sky130_fd_sc_hs__dfrtp_1 | 0.6983 | 7 | 0 | 1 |
| sky130_fd_sc_hs__dfrtp_4 | 0.6983 | 7 | 0 | 1 |
| sky130_fd_sc_hs__sdfrbp_1 | 0.6983 | 7 | 0 | 1 |
| sky130_fd_sc_hs__sdfrtn_1 | 0.6983 | 7 | 0 | 1 |
| sky130_fd_sc_hs__a221o_4 | 0.7715 | 5 | 0 | 3 |
| sky130_fd_sc_hs__decap_4 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hs__decap_8 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hs__xor3_1 | 0.7738 | 5 | 0 | 0 |

Per-cell figures: `cells.csv`; every finding: `findings.csv` / `findings.json` beside this report.

## Summary and spot-checks (by hand)

Inputs are the ORFS platform copies (`$FLOW_HOME/platforms/sky130hs`): `sky130_fd_sc_hs_merged.lef`
(tech header + cells), tech LEF `sky130_fd_sc_hs.tlef`, Liberty tt_025C_1v80. No SPICE exists there.

- `lef.pin_unlabelled` (768, VNB and VPB of every logic cell): the platform LEF gives VNB and VPB a
  0.25 x 0.25 um met1 port at the cell corners (e.g. inv_1: VNB `RECT 0 0 0.25 0.25`, VPB
  `RECT 0 3.08 0.25 3.33`). In the GDS the only labels there are VGND/VPWR on met1 (68/5) and VNB/VPB
  on the wells (64/59, 64/5): the LEF body pins sit on rail metal of another net. True of this LEF (the
  kit's own hd LEF has no met1 body pins); it dominates the count.
- `function`: every cell with a Liberty `function` evaluated at switch level, no mismatch;
  62 sequential cells skipped (info).
- `contacts.single_cut` (3). Spot-check with Magic `drc(full)` (sky130A.magicrc), lone cell, original
  against a copy with a 0.17 um licon1 added at the centre the kit gave:

| cell | new licon1 centre (um) | Magic boxes, original -> copy |
|---|---|---|
| sky130_fd_sc_hs__a2111oi_2 (poly-li1) | (0.770, 1.485) | 22 -> 22 (only nwell.4 / LU.2 / LU.3 of a lone cell): the second contact is legal, finding true |
| sky130_fd_sc_hs__dlxtn_1 (diff-li1) | (6.430, 0.855) | 37 -> 40: 3 x `licon.11` "Diffusion contact to gate < 0.055um": Magic rejects it |

  So the dlxtn_1 finding (and likely dlxtn_2, same construction) is **false** against Magic: the kit
  allows 0.050 um from a licon to a gate inside `areaid.sc`, Magic's deck asks 0.055 um here.
  Raising the kit to 0.055 hides the planted "one licon of a pair deleted" fault in hd nand2_1, whose
  own licons sit 0.050 from the gate and pass Magic, so the rule's standard-cell exception needs a
  closer reading of Magic's licon.11 before the kit changes. Open, counted here as a known false positive.
