# ulna-gauge QA: ug130_cml

**ug130_cml: 28 cells, 28 without hard findings; findings hard 0, relaxed 0, info 57; median cell yield 0.9990; 0.7 s**

Inputs: GDS `build/gds/ug130_cml.gds`, LEF `lib/ug130_cml.lef`, tech `tech/template.toml`.
Checks: grid, lef_vs_layout, contacts, pin_access, abutment, wells, relaxed, function. Tap model: cells matching `/tap(vpwrvgnd)?_\d+$|__tap_\d+$|_tap$/`, every 14.0 um, reach 15.0 um.

## Findings by check and rule

| check | rule | severity | findings | cells |
|---|---|---|---|---|
| pin_access | `pin_access.single` | info | 56 | 18 |
| function | `function.skipped` | info | 1 | 1 |

## Yield

Yield model: Y = prod_k (1 - p_k) over a cell's findings, with
- p = 0.0005 for `contacts.single_cut*`: a node hangs on one cut where a second would fit (open-contact risk)
- p = 0.001 for `pin_access.single*`: a pin with a single track-grid access point (router has one choice)
- p = 0.0001 for `relaxed.*`: a spacing below our relaxed rule but at or above the kit minimum
- p = 0.05 for `(other hard)*`: any other hard finding (a rule, abutment, well, LEF or access fault)
- p = 0 for other info findings. These p are our stated ranking weights, not foundry defect data.

| cell yield | cells |
|---|---|
| = 1 | 10 |
| [0.999, 1.0) | 6 |
| [0.99, 0.999) | 12 |
| [0.95, 0.99) | 0 |
| [0.9, 0.95) | 0 |
| [0.0, 0.9) | 0 |

Lowest-yield cells:

| cell | yield | hard | relaxed | info |
|---|---|---|---|---|
| ug130_cml__fscl_mux2_1 | 0.9930 | 0 | 0 | 7 |
| ug130_cml__fscl_facarry_1 | 0.9940 | 0 | 0 | 6 |
| ug130_cml__fscl_fasum_1 | 0.9940 | 0 | 0 | 6 |
| ug130_cml__fscl_latch_1 | 0.9950 | 0 | 0 | 6 |
| ug130_cml__cvsl_xor2_1 | 0.9960 | 0 | 0 | 4 |
| ug130_cml__dsll_inv_1 | 0.9960 | 0 | 0 | 4 |
| ug130_cml__fscl_and2_1 | 0.9960 | 0 | 0 | 4 |
| ug130_cml__fscl_or2_1 | 0.9960 | 0 | 0 | 4 |
| ug130_cml__fscl_xor2_1 | 0.9960 | 0 | 0 | 4 |
| ug130_cml__cvsl_inv_1 | 0.9980 | 0 | 0 | 2 |
| ug130_cml__fscl_buf_1 | 0.9980 | 0 | 0 | 2 |
| ug130_cml__fscl_out_1 | 0.9980 | 0 | 0 | 2 |
| ug130_cml__cmos_buf_1 | 0.9990 | 0 | 0 | 1 |
| ug130_cml__cmos_buf_2 | 0.9990 | 0 | 0 | 1 |
| ug130_cml__cmos_inv_1 | 0.9990 | 0 | 0 | 1 |

Per-cell figures: `cells.csv`; every finding: `findings.csv` / `findings.json` beside this report.
