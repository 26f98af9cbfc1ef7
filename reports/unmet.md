# Unmet figures

The project's own targets that are not met yet, one row each. The customer asks for the adder
figures to be compared, not passed; these targets are ours. A row leaves this table only in the
commit that meets it, with the measurement that shows it; no check is relaxed to empty it. No
release is cut while a row remains. `.ci/run` prints this file at its end;
`tests/test_unmet.py` checks its form (every column filled, every make target defined).

| figure | target | measured (corner, load, method) | make target |
|---|---|---|---|
| adder8 carry delay per bit, CI rising and CI falling | <= 0.6 x the 8 x sky130_fd_sc_hd__fa_1 ripple chain's, on each edge | 392 / 396 ps against 246 / 423 ps (ratio 1.59 / 0.94); tt, 1.8 V, 25 C, 10 fF on every output, both blocks routed by ORFS and Magic R+C extracted, ngspice transient (reports/adder8.md) | `make measure` |
| FSCL core supply-current spike of adder8, apart from the CMOS converters and restorers | reported apart, and <= 1/50 of the hd fa_1 chain's spike | not measured yet: the 297.5 uA spike of reports/adder8.md is the whole block's one supply, the 26 CMOS converters and restorers included (tt, 10 fF) | not measured yet |
| corners of every cell's simulation and Liberty | the kit's three standard corners `tt_025C_1v80`, `ss_100C_1v60`, `ff_n40C_1v95` | tt and ss models at 1.8 V, 25 C only (lib/ug130_cml__tt_025C_1v80.lib, lib/ug130_cml__ss_025C_1v80.lib; reports/electrical.md); no ff, no 1.60 / 1.95 V, no 100 C / -40 C | `make lib-liberty` |
| FSCL gate area against the sky130_fd_sc_hs cell of the same function | <= 3 x the hs cell's area | fscl_buf_1 49.55 um^2 = 7.8 x hs buf_1; fscl_and2_1 and fscl_or2_1 49.55 um^2 = 6.2 x hs and2_1 / or2_1 (7.99 um^2); fscl_xor2_1 3.9 x; fscl_mux2_1 3.4 x (fscl_latch_1 1.9 x, facarry/fasum 1.7 x meet it); LEF SIZE against the hs platform LEF (reports/area.md) | `make area` |
| drives of the FSCL logic functions | `_2` and `_4` of every FSCL logic function (buf, and2, or2, xor2, mux2, latch, facarry, fasum) | `_1` only; no `_2` or `_4` cell exists (reports/area.md) | `make area` |
| DSLL reference level | VREF = VDD/2 + VTN as in the thesis, so that DSLL swings about half the supply | VREF 1.769 V at tt and 1.788 V at ss (1.8 V, 25 C), from one extracted dsll_vref_1 on one extracted fscl_bias_1 (reports/electrical.md); at 1.8 V the body-affected VTN puts VREF near VDD (reports/sizing.md) | `make sim` |
