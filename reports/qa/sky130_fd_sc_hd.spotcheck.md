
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
