# ulna-gauge QA: sky130_fd_sc_hs

**sky130_fd_sc_hs: 390 cells, 0 without hard findings; findings hard 1023, relaxed 0, info 460; median cell yield 0.9007; 61.1 s**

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
| wells | `wells.pair_gap:nsdm` | hard | 16 | 8 |
| wells | `wells.pair_gap:psdm` | hard | 5 | 3 |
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
| = 1 | 0 |
| [0.999, 1.0) | 0 |
| [0.99, 0.999) | 0 |
| [0.95, 0.99) | 0 |
| [0.9, 0.95) | 218 |
| [0.0, 0.9) | 172 |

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
| sky130_fd_sc_hs__conb_1 | 0.7351 | 6 | 0 | 0 |
| sky130_fd_sc_hs__diode_2 | 0.7351 | 6 | 0 | 0 |
| sky130_fd_sc_hs__a221o_4 | 0.7715 | 5 | 0 | 3 |
| sky130_fd_sc_hs__decap_4 | 0.7738 | 5 | 0 | 0 |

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
| sky130_fd_sc_hs__dlxtn_1 (diff-li1), before the fix | (6.430, 0.855) | 37 -> 40: 3 x `licon.11` "Diffusion contact to gate < 0.055um": Magic rejected it |
| sky130_fd_sc_hs__dlxtn_1 (diff-li1), after the fix | (6.435, 0.855) | 37 -> 37; KLayout deck 0 -> 0: the second contact is legal, finding true |

  Cause of the earlier false site (issue 6): the kit applied the standard-cell licon.11 value (0.050)
  to every gate of a cell with `areaid.sc`. Magic's `sky130A.tech` gives 0.050 only to `scnfet`/`scpfet`,
  whose cifinput is `... and STDCELL ... and-not LVTN`; an lvtn gate is `nfetlvt`, 0.055 ("ndc,pdc
  nfet,...,nfetlvt,... 55"). The gate at x = 6.145..6.295 in dlxtn_1 is under lvtn (hs NMOS are low-Vt).
  The kit now takes 0.050 only for gates inside areaid.sc and outside lvtn, 0.055 for every other
  gate (`layers.LICON_DIFF_TO_SC_GATE`/`LICON_DIFF_TO_GATE`, one place; `checks/contacts.py`). The
  count stays 3: dlxtn_1 still has a single licon where a second fits, 0.005 um further from the gate.
  hd nand2_1's planted fault (licons 0.050 from a non-lvtn gate) is still caught, and a test puts lvtn
  over that gate and checks the 0.050 site is no longer proposed. Spot-check script:
  `build/qa/h3/spot_cut.py` (Magic drc(full) and sky130A_mr.drc feol/beol/offgrid on original and copy).

### Implant continuity per neighbour pair (`wells.pair_gap`, new in issue 6; 21 findings)
Each cell edge is placed against every distinct edge (nwell, nsdm, psdm cover on the edge line) of the
library. Spot-checked independently (`build/qa/h3/spot_rows.py gap`: the two cells flattened, cover read
on probe lines 1 nm either side of the shared edge):

| pair (kit's message) | left cell cover at the edge | right cell cover at the edge | verdict |
|---|---|---|---|
| einvp_1 (mirrored) \| conb_1: psdm | psdm 1.660..2.715, 3.105..3.520; nsdm -0.190..1.660 | psdm 3.140..3.520; nsdm -0.190..1.660; nothing 1.660..3.140 | true: einvp_1's psdm 1.660..2.715 meets no implant |
| tap_1 (mirrored) \| diode_2: nsdm | nsdm -0.190..0.190, 2.040..3.140 | nsdm -0.190..1.660, psdm 3.140..3.520; nothing 1.660..3.140 | true: the tap's nsdm 2.040..3.140 meets no implant |

conb_1 and diode_2 draw no implant between y = 1.66 and 3.14 at their edges, so a neighbour's implant
ends at the shared edge. The kit's KLayout deck on the flattened einvp_1|conb_1 pair
(`build/qa/h3/pair_deck.py`, feol/beol/offgrid) gives 0 items: the break is a row-continuity finding
(issue 6's rule), not a foundry-rule violation.

### Flipped rows with other cells (`abutment.flip.*`, new in issue 6): 0 findings
Independent check (`build/qa/h3/spot_rows.py flip`, KLayout only): 600 random pairs of hs cells, the
second flipped above or below (sharing the rail), at a random site offset and x orientation, 9 layers,
new spacing markers of the pair that neither cell has alone: 0. Agrees with the kit's 0.
