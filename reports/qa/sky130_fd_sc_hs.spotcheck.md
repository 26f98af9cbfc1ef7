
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
