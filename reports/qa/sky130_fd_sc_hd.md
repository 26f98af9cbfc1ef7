# ulna-gauge QA: sky130_fd_sc_hd

**sky130_fd_sc_hd: 437 cells, 273 without hard findings; findings hard 350, relaxed 0, info 223; median cell yield 0.9990; 54.8 s**

Inputs: GDS `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, LEF `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, Liberty `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, tech `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`.
Checks: grid, lef_vs_layout, contacts, pin_access, abutment, wells, relaxed, function. Tap model: cells matching `/tap(vpwrvgnd)?_\d+$|__tap_\d+$|_tap$/`, every 14.0 um, reach 15.0 um.

## Findings by check and rule

| check | rule | severity | findings | cells |
|---|---|---|---|---|
| pin_access | `pin_access.single` | info | 160 | 133 |
| pin_access | `pin_access.none` | hard | 139 | 95 |
| abutment | `abutment.neighbour.space:npc.2` | hard | 93 | 61 |
| abutment | `abutment.rail_join` | hard | 69 | 23 |
| function | `function.skipped` | info | 63 | 63 |
| contacts | `contacts.single_cut` | hard | 26 | 23 |
| wells | `wells.pair_gap:nsdm` | hard | 12 | 6 |
| lef_vs_layout | `lef.label_outside_pin` | hard | 7 | 2 |
| wells | `wells.continuity:psdm` | hard | 4 | 4 |

## Yield

Yield model: Y = prod_k (1 - p_k) over a cell's findings, with
- p = 0.0005 for `contacts.single_cut*`: a node hangs on one cut where a second would fit (open-contact risk)
- p = 0.001 for `pin_access.single*`: a pin with a single track-grid access point (router has one choice)
- p = 0.0001 for `relaxed.*`: a spacing below our relaxed rule but at or above the kit minimum
- p = 0.05 for `(other hard)*`: any other hard finding (a rule, abutment, well, LEF or access fault)
- p = 0 for other info findings. These p are our stated ranking weights, not foundry defect data.

| cell yield | cells |
|---|---|
| = 1 | 194 |
| [0.999, 1.0) | 74 |
| [0.99, 0.999) | 17 |
| [0.95, 0.99) | 31 |
| [0.9, 0.95) | 81 |
| [0.0, 0.9) | 40 |

Lowest-yield cells:

| cell | yield | hard | relaxed | info |
|---|---|---|---|---|
| sky130_fd_sc_hd__and2_0 | 0.5404 | 12 | 0 | 0 |
| sky130_fd_sc_hd__conb_1 | 0.5987 | 10 | 0 | 0 |
| sky130_fd_sc_hd__macro_sparecell | 0.6983 | 7 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0.7351 | 6 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 0.7351 | 6 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 0.7738 | 5 | 0 | 0 |
| sky130_fd_sc_hd__a222oi_1 | 0.8121 | 4 | 0 | 3 |
| sky130_fd_sc_hd__sdfbbn_2 | 0.8137 | 4 | 0 | 2 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 0.8145 | 4 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 0.8145 | 4 | 0 | 0 |

Per-cell figures: `cells.csv`; every finding: `findings.csv` / `findings.json` beside this report.

## Spot-checks (by hand, 2 findings)

`contacts.single_cut` says a second licon1 fits. For two findings we added a 0.17 um licon1 at the
centre the kit gave, in a copy of the cell under /tmp, and ran both sign-off DRCs on the original and
the copy (recipes of shared/notes/signoff-recipes.md):

| cell | new licon1 centre (um) | Magic drc(full) boxes, original -> copy | KLayout sky130A_mr.drc (feol, beol, offgrid) items |
|---|---|---|---|
| sky130_fd_sc_hd__a21bo_2 | (3.400, 0.380) | 20 -> 20 (only nwell.4 / LU.2 / LU.3 of a lone cell) | 0 -> 0 |
| sky130_fd_sc_hd__a211oi_4 | (1.520, 0.700) | 35 -> 35 (same lone-cell tap rules) | 0 -> 0 |

So both second contacts are legal: the findings are true. An earlier version of the check that applied
only the KLayout reading of licon.5c (0.06 on two adjacent sides) proposed a licon that Magic rejected
("in one direction" reading); the check now requires both readings.

### Neighbour abutment (`abutment.neighbour.space:npc.2`)
Spot-checked with KLayout independently of the kit: `a21bo_1` at the origin and `and2_0` mirrored (M90)
at x = 0, flattened, drawn npc (95/20) merged, `space_check(0.27 um)`: one marker,
`(0,1.345;0,1.685)|(-0.16,1.900;-0.16,1.345)`. a21bo_1's npc runs to its left edge up to y = 1.685 while
and2_0 keeps a 0.16 um npc-free margin at its left edge above y = 1.345: 0.16 um < npc.2 0.27 um. A
brute-force placement of every hd cell (R0) to the left of `and2_0` finds the same 13 cells the kit reports.
A random sample of 600 other hd pairs (and 600 hs pairs), placed and checked in full, has no violation.

### Implant continuity per neighbour pair (`wells.pair_gap:nsdm`, new in issue 6; 12 findings)
All 12 are one fact seen from both sides: conb_1 draws no implant at its edges between y = 1.015 and
2.53, so the tap cells' nsdm (1.395..2.53, around their VPWR tap) ends at the shared edge. Independent
check (`build/qa/h3/spot_rows.py gap`, the pair flattened, cover on probe lines 1 nm either side of the
edge): tap_1 (mirrored) | conb_1: tap_1 nsdm -0.190..0.190, 1.395..2.530, psdm 0.190..0.975, 2.530..2.910;
conb_1 nsdm -0.190..1.015, psdm 2.530..2.910 only: the tap's nsdm 1.395..2.530 meets no implant. True.
The kit's KLayout deck on the flattened pair gives 0 items (`build/qa/h3/pair_deck.py`): a row-continuity
finding, not a foundry-rule violation.

### Flipped rows with other cells (`abutment.flip.*`, new in issue 6): 0 findings
Independent check (`build/qa/h3/spot_rows.py flip`, KLayout only): 600 random pairs of hd cells, the
second flipped above or below (sharing the rail), at a random site offset and x orientation, 9 layers:
0 new spacing markers. Agrees with the kit's 0. The same sample on ug130_cml: 0.
