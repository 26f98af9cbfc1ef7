# Blocks: ORFS on sky130hs with ug130_cml, signed off on the merged final GDS

`make block` writes this table to `build/block/block.md` (`flow/block_report.py` from `build/block/<block>/signoff.json` and ORFS's metrics); `flow/README.md` says what each check is.  Area and utilisation are ORFS's (instance area over core area, taps included, fill excluded); wire length and vias are the detailed router's (`5_2_route.json`).  Two runs from clean give this table exactly (`flow/README.md`, "Pinned runs"): `tests/test_block.py` writes it again from the run of `make test` and requires every cell to be equal; `make block-report` copies a new one here.

| block | die um^2 | core um^2 | cell area um^2 (taps in, fill out) | utilisation | cells: logic+decap / tap / fill | routed wire um | vias | OpenROAD route DRC | antenna nets | edge-strap conflicts | bias pins on supplies | Magic drc(full) | KLayout sky130A_mr (feol, beol, offgrid) | netgen LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| allcells | 7135 | 5307 | 1165 | 22.0 % | 36 / 55 / 411 | 1312 | 342 | 0 | 0 | 0 | 0 | 0 | 0 | match |
| adder8 | 7353 | 5371 | 2017 | 37.6 % | 43 / 63 / 364 | 2451 | 665 | 0 | 0 | 0 | 0 | 0 | 0 | match |
