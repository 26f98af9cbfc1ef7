# Liberty characterisation (issue 5)

`make lib-liberty` (mk/liberty.mk) characterises every cell with `liberty = true` in
sim/extract/cells.toml on its Magic R+C extracted netlist with our own ngspice characteriser
(`char.py`; lctime was not used: it has no notion of a differential pair driven by real cells, a
bias mirror or a reduced swing) and writes lib/ug130_cml__tt_025C_1v80.lib and
lib/ug130_cml__ss_025C_1v80.lib (ss models, 1.8 V, 25 C: the library is specified at 1.8 V; see
reports/electrical.md). One ngspice process per cell and corner holds all its table points,
`CHAR_JOBS` (2) at a time, each single-threaded; the static power of the dual-rail cells is one
more op-only process per corner. A new cell joins by flipping its `liberty` flag.

## CMOS cells (cmos_inv/buf, ties)

- Tables 7 x 7 (7 slews x 7 loads, the indices of sky130_fd_sc_hd): cell_rise/fall (50 %-50 % of
  VDD), rise/fall_transition (20-80 % of VDD), internal_power (supply energy minus C_load*VDD^2
  for a rising output, pJ), input capacitance (charge from the input source over an edge at slew
  0.0531 ns, load 0.00357 pF), leakage per input state (nW; below 1 fW written as 0). Functions,
  arcs and unateness come from the Verilog model via Icarus. Linear input ramps.
- Ties: constant cells (`function : "1"` / `"0"`), pins and leakage, no arcs.
- Decap, fill, tap: physical-only, left out of the Liberty files (OpenROAD takes them from the LEF).

## Dual-rail cells (FSCL, CVSL, DSLL; fscl_in, fscl_out)

Every cell with `pairs` in cells.toml: fscl_buf/and2/or2/xor2/mux2/latch/facarry/fasum,
fscl_in_1 (CMOS -> FSCL), fscl_out_1 (FSCL -> CMOS), cvsl_inv/xor2, dsll_inv.

- **Thresholds.** A pair's signal is the difference P - P_N. Delay: from the input pair's zero
  crossing to the output pair's (the crossing of X and X_N = 50 % of the differential swing),
  transition: 20-80 % of the differential step between the levels just before the edge and at the
  end of the window. This is the natural choice because a receiving pair switches where its two
  inputs cross, whatever their common mode and however small the swing (FSCL: about 0.35 V a
  side, DSLL: 0 .. about 1 V); a single-ended percentage of VDD would not even be crossed by an
  FSCL rail. The library's `input/output_threshold_pct_* : 50` and `slew_lower/upper_threshold_pct
  : 20/80` therefore hold for every pin, read on the pin's signal: the difference for a pair, the
  voltage for a CMOS pin (fscl_in_1 A, fscl_out_1 Y: 50 % and 20-80 % of VDD). The Liberty header
  says the same.
- **Drive.** Each table point is driven as in the electrical benches (sim/extract/electrical.py,
  whose bench pieces char.py reuses): one extracted fscl_bias_1 per bench fed with Iref =
  tech/sizing.toml bias.iref_ua into VBN biases every FSCL gate of that bench; an FSCL input pair
  comes from its own extracted fscl_in_1 -> fscl_buf_1 chain from a CMOS PWL source (100 ps
  edges); a DSLL pair from its own extracted dsll_inv_1 (VREF from one extracted dsll_vref_1 on
  the bench's VBP); a CVSL pair and a CMOS pin from linear complementary ramps. The other inputs
  are held by the same drivers at DC (one shared per bench). The input slew of a driven pair is
  set by a shaping capacitor on each driver output (FSCL 0, 0.015, 0.05 pF; DSLL 0, 0.005,
  0.015 pF with 12/20 ns windows at tt/ss: its weak driver gate and marginal high level at 1.8 V
  gave no output crossing within 11 ns at ss with 0.05 pF) and **measured** at the
  cell's pins: each table has its own index_1 (the measured slews; the fan-out-of-one FSCL chain
  gives 0.6-0.8 ns at tt). Ramp-driven inputs use 0.05, 0.3, 1.2 ns.
- **Table size: 3 slews x 2 loads** (0.0005 and 0.04 pF on each output pin), chosen for the CI
  budget (the whole regeneration, both corners, every cell, within ~10 min on 2 cores; the
  measured time is in mk/liberty.mk); a 3x3 grid with the same benches took 14.7 min on 2
  cores. Two loads suffice because a pair's delay is nearly linear in its load (an
  RC with the diode load's resistance): on a 5-load table of fscl_buf_1 the slope fell from 24 to
  18 ns/pF from the lightest to the heaviest load, so a straight line between 0.0005 and 0.04 pF
  reads up to about 6 % low in the middle (the re-simulation check at 0.015 pF holds it to 10 %).
  One bench per slew drives two instances of the cell, one per load, each with its own driver
  chain and supply (DSLL: one bench per instance, each with its own bias mirror and
  dsll_vref_1: a VREF shared by two instances slowed the ss delay by 14-18 % against the
  one-instance re-simulation, so the DSLL delay depends on how many gates share a VREF cell;
  the tables are for one gate and its driver on one VREF). Windows: 8 ns per edge at tt, 11 ns at ss (with 6 ns the transitions, read
  between the levels before the edge and at the window's end, moved by up to 11 %: the pairs'
  tails settle slowly); largest time step 500 ps (the edges are resolved by the
  truncation-error control; 50 ps changed the delays by < 1.5 %); reltol 1e-4 (1e-3 moved them by
  up to 18 %).
- **Pins and arcs.** Both pins of every pair are declared. Each logical arc (from the Verilog
  model via Icarus: the first side-input vector that sensitises the pin, stated as `when`) gives
  timing groups from each input pin of the pair to each output pin of the pair: the complement
  input and the complement output each invert the sense (A -> X positive, A_N -> X negative,
  A -> X_N negative, A_N -> X_N positive); X_N's rise tables are X's fall tables. The latch
  (`latch` group, enable CLK, data D): D -> Q combinational (transparent, CLK = 1) and CLK -> Q
  `rising_edge` (CLK_N: `falling_edge`), measured after a hold phase in which D changed. No
  setup/hold constraints are characterised yet.
- **Power.** leakage_power per input state and cell_leakage_power (their mean) = VDD x I(VPWR)
  at DC with the inputs held by their drivers: the FSCL tail current, about 30 uA per gate, i.e.
  ~55 uW. internal_power (on the true output, once per pair) = the supply energy over the edge's
  window above the static current (the current of a current-steering gate is constant, so this
  is small; no C_load*VDD^2 is subtracted for a pair; fscl_out_1's CMOS output: as the CMOS cells).
- **Input capacitance** of each pin of a pair: the charge through a 0 V source in front of the pin
  over an edge divided by the pin's voltage step, at the table point (slew index 1, load index 0).
- **Bias pins** (VBN, VBP, VREF) are `direction : input` pins without arcs or capacitance
  (static nets); OpenSTA reads and links them without a warning. fscl_bias_1: VBN `inout`
  (Iref in, bias out), VBP `output`, no function, no arcs, leakage = VDD x I(VPWR) with Iref from
  an external source (VDD x Iref, 28 uW, is the reference's own). dsll_vref_1: VBP input, VREF
  output, leakage on one bias mirror's VBP.

## Checks

- `libcheck.py compare A B`: every non-numeric token equal, numbers within 1 % relative (1e-6
  absolute). ngspice was bit-stable on one host across runs and thread counts; the tolerance is
  only for other hosts/builds (we saw 0.02 % between OpenMP and single-threaded runs).
- `libcheck.py resim CORNER LIB`: each cell's first arc re-simulated on the extracted netlist at
  load 0.015 pF and slew 0.2 ns (CMOS and ramp-driven pins) or, for a driver-driven pair, a
  0.008 pF shaping capacitor (between the table's rows), the table read at the slew measured in
  that run; off the grid on both axes, so the table is interpolated bilinearly. Within 10 %, both
  cell_rise and cell_fall.
- `compare.py` (`make cells-compare`) writes reports/cells.md beside sky130_fd_sc_hd/hs.
