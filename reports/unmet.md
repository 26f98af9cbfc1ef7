# Unmet figures

The project's own targets that are not met yet, one row each, and every part of the customer's
brief (`requirements.md`) not built yet. The customer asks for the adder figures to be compared,
not passed; those targets are ours. A row leaves this table only in the
commit that meets it, with the measurement that shows it; no check is relaxed to empty it. No
release is cut while a row remains. `.ci/run` prints this file at its end;
`tests/test_unmet.py` checks its form (every column filled, every make target defined).

| figure | target | measured (corner, load, method) | make target |
|---|---|---|---|
| adder8 carry delay per bit, CI rising and CI falling | <= 0.6 x the 8 x sky130_fd_sc_hd__fa_1 ripple chain's, on each edge | 366 / 370 ps against 248 / 453 ps (ratio 1.48 / 0.82); tt, 1.8 V, 25 C, 10 fF on every output, both blocks routed by ORFS and Magic R+C extracted, ngspice transient (reports/adder8.md) | `make measure` |
| FSCL core supply-current spike of adder8, apart from the CMOS converters and restorers | reported apart, and <= 1/50 of the hd fa_1 chain's spike | not measured yet: the 299.0 uA spike of reports/adder8.md is the whole block's one supply, the 26 CMOS converters and restorers included (tt, 10 fF) | not measured yet |
| corners of every cell's simulation and Liberty | the kit's three standard corners `tt_025C_1v80`, `ss_100C_1v60`, `ff_n40C_1v95` | tt and ss models at 1.8 V, 25 C only (lib/ug130_cml__tt_025C_1v80.lib, lib/ug130_cml__ss_025C_1v80.lib; reports/electrical.md); no ff, no 1.60 / 1.95 V, no 100 C / -40 C | `make lib-liberty` |
| FSCL gate area against the sky130_fd_sc_hs cell of the same function | <= 3 x the hs cell's area | fscl_buf_1 49.55 um^2 = 7.8 x hs buf_1; fscl_and2_1 and fscl_or2_1 49.55 um^2 = 6.2 x hs and2_1 / or2_1 (7.99 um^2); fscl_xor2_1 3.9 x; fscl_mux2_1 3.4 x (fscl_latch_1 1.9 x, facarry/fasum 1.7 x meet it); LEF SIZE against the hs platform LEF (reports/area.md) | `make area` |
| drives of the FSCL logic functions | `_2` and `_4` of every FSCL logic function (buf, and2, or2, xor2, mux2, latch, facarry, fasum) | `_1` only; no `_2` or `_4` cell exists (reports/area.md) | `make area` |
| DSLL reference level | VREF = VDD/2 + VTN as in the thesis, so that DSLL swings about half the supply | VREF 1.754 V at tt and 1.773 V at ss (1.8 V, 25 C), from one extracted dsll_vref_1 on one extracted fscl_bias_1 (reports/electrical.md); at 1.8 V the body-affected VTN puts VREF near VDD (reports/sizing.md) | `make sim` |
| Liberty output transitions within the pin's max_transition | every rise/fall_transition table value of an output <= its max_transition (issue 16) | every output inherits default_max_transition 1.5 ns; tables pass it in 12 cells at tt and 13 at ss, largest fscl_buf_1 X 2.468 ns (tt) / 2.717 ns (ss), dsll_inv_1 X 1.564 / 2.555 ns, cmos_inv_1 Y 1.734 / 1.937 ns (lib/*.lib, whole tables up to 0.04 pF) | `make lib-audit` |
| Liberty internal power | no internal power table negative beyond its stated uncertainty (issue 19) | tt: 19 of 28 rise_power and 6 of 28 fall_power tables hold negative values; ss: 19 of 28 and 9 of 28 (lib/*.lib; the static power of the state before the edge is subtracted over the whole window) | `make lib-audit` |
| our harness against the kit's own Liberty | every compared kit arc within 5 % of the kit's Liberty (issue 21) | 15 kit arcs 5.7-15.8 % slower than their Liberty (every kit arc compared reads 3.7-15.8 % slower), e.g. hd inv_1 A->Y 0.3271 ns simulated against 0.2753 ns (-15.8 %), hd buf_1 -15.0 %, hd xor2_1 -13.3 %, hs dlxtp_1 -13.1 %, hs inv_1 -8.8 %; tt, 1.0 ns slew, 10 fF, Magic R+C extraction with each capacitance counted once (issue 13) and one ngspice deck per function (reports/cells.md) | `make cells-compare` |
| our own Liberty at the comparison point | within 5 % of the same run's simulation | cvsl_inv_1 A->X 0.4184 ns Liberty against 0.4523 ns simulated (-7.5 %); dsll_inv_1 A->X 3.0450 against 2.7838 ns (+9.4 %, extrapolated: its table's slews are 0.22-0.38 ns); tt, 1.0 ns, 10 fF (reports/cells.md) | `make cells-compare` |
| adder8 dynamic energy per addition | stated with an uncertainty below 10 % of the value (issue 18) | 0.299 pJ (CI rising) / 0.547 pJ (CI falling), each the difference of about 30.3-30.5 pJ total and VDD x 15 ns x the static current, no uncertainty stated; tt, 10 fF (reports/adder8.md) | `make measure` |
| QA kit run time on sky130_fd_sc_hs | under 60 s with 2 workers on 2 cores (issue 17) | 61.1 s (`make qa-hs QA_JOBS=2` under `taskset -c 2,3`, host otherwise idle; reports/qa/sky130_fd_sc_hs.md); hd 49.1 s in `make qa-bench` meets it | `make qa-hs` |
| library cells laid out by lclayout | the cells lclayout can place come from lclayout (the customer's request) | 0 of 28: lclayout lays out the two proof cells (inv, nand2) clean in our relaxed deck and LVS, but draws no template wells, implants or taps, no met2 bias pins and single contacts only (README) | `make lclayout` |
| 5 V thick-oxide template (the customer's next release) | a 5 V variant of the template on the kit's thick-oxide devices, its cells signed off as the 1.8 V cells are | not built: the one template is the 1.8 V one (tech/template.toml); no thick-oxide schematic, cell or rule value exists | not measured yet |
| antenna check (the customer's next release; issue 37) | an antenna check in the QA kit, antenna views (ANTENNAGATEAREA, ANTENNADIFFAREA) in lib/ug130_cml.lef, and a block antenna check that sees our pins | not built: src/ulna_gauge has no antenna check and lib/ug130_cml.lef no antenna view, so the blocks' "0 antenna nets" (reports/block.md) checks no gate of ours | not measured yet |
| QA kit single-cut check on the library's li1 straps (the customer's "no node relies on a single contact where a second would fit") | one licon deleted from a doubled source/drain pair on a 0.17 um li1 strap is reported by `contacts.single_cut` (issue 14) | not measured yet by a make target; issue 14 reports 0 findings on fscl_buf_1 with one such licon deleted (the check asks for 0.08 um li1 enclosure on two adjacent sides, which a 0.17 um strap never gives) | not measured yet |
| QA kit pin access against an independent count (the customer's "every pin can be reached on the track grid") | every signal pin with no li1 x-track x met1 y-track point is reported, and the count agrees with an independent one (issue 34) | not measured yet by a make target; issue 34 reports that on sky130_fd_sc_hd the check finds 20 of the 27 such pins (it misses inv_1 A and Y, edfxtp_1 Q, a222oi_1 A2/B2/C2, xor3_4 A) and reports 119 more by a rule no document states | not measured yet |
