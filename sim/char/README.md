# Liberty characterisation (issue 5)

`make lib-liberty` (mk/liberty.mk) characterises every cell with `liberty = true` in
sim/extract/cells.toml on its Magic R+C extracted netlist with our own ngspice characteriser
(`char.py`; lctime was not used: it has no notion of a differential pair driven by real cells, a
bias mirror or a reduced swing) and writes lib/ug130_cml__tt_025C_1v80.lib and
lib/ug130_cml__ss_025C_1v80.lib (ss models, 1.8 V, 25 C: the library is specified at 1.8 V; see
reports/electrical.md). One ngspice process per cell and corner holds all its table points,
`CHAR_JOBS` at a time (default: the CPUs this run may use; `make` gives each of the two corner
targets half of them), each single-threaded (`set num_threads=1` in its .spiceinit); the static power of the dual-rail cells is one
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
- **Table size: 3 slews x 3 loads** (0.0005, 0.02 and 0.04 pF on each output pin). Two loads
  (0.0005, 0.04 pF) were used first, for the CI budget, on the argument that a pair's delay is nearly linear in its load (an RC with the diode
  load's resistance): on a 5-load table of fscl_buf_1 the slope fell from 24 to 18 ns/pF from the
  lightest to the heaviest load. reports/cells.md, which simulates every cell at 0.01 pF beside
  its own Liberty value, shows where that holds and where not: FSCL within 4 %, but cvsl_inv_1's
  table reads 11 % low there. Tried and not kept: a 0.7 ns slew point (moved cvsl_inv_1 by 1 %:
  the error is on the load axis); a middle load of 0.01 pF (cvsl_inv_1 then within 5 %), which
  made dsll_inv_1's ss delay non-monotonic in the load: a 5-load sweep shows the dip is real
  (A -> X rise at 0.24 ns slew: 3.468, 3.380, 3.416, 3.619, 4.124 ns at 0.0005, 0.005, 0.01,
  0.02, 0.04 pF; fall 3.809, 3.768, 3.829, 4.071, 4.666 ns); a middle load of 0.02 pF (monotonic,
  cvsl_inv_1 6.5 % low at 0.01 pF, all tests passed, commit 617bd54), reverted because the
  whole CI then took 58 min 0 s on 2 cores (160 passed; against 50 min 54 s with two loads, both measured while
  other jobs ran on the host's other cores), too close to the 60 min budget. Restored once the
  CI got faster (one-section model libraries, per-cell electrical decks, a one-arc spot check:
  35 min 58 s with two loads on 2 idle cores; the characterisation alone on 2 cores 16 min 8 s with
  two loads, 21 min 28 s with three). The re-simulation
  check at 0.015 pF holds every cell's first arc to 10 %.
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
  `rising_edge` (CLK_N: `falling_edge`), measured after a hold phase in which D changed.
- **Latch setup and hold** (`run_setup_hold`), at the closing edge: on D and D_N,
  `setup_falling`/`hold_falling` related to CLK and `setup_rising`/`hold_rising` related to CLK_N
  (CLK_N rises when CLK falls), the same values; D_N's `rise_constraint` is D's `fall_constraint`
  (D_N rises when D falls) and vice versa. Method: one bench instance per offset x = t(CLK
  crossing) - t(D crossing), both read at the latch's pins as the zero crossing of the pair; each
  instance has its own bias mirror and its own fscl_in_1 -> fscl_buf_1 chains on D and CLK
  (shaping cap 0), Q loaded by 0.5 fF. D goes old -> new at x before the falling CLK edge; the
  run continues 1.5 ns (ss 2 ns) after it. Criteria on the differential Q (S = |Q| before the D
  edge):
  - setup (the new value is latched): Q ends on the new side with >= 50 % of S **and** the D -> Q
    delay (zero crossings) is within 10 % of the transparent D -> Q delay of the same bench
    (an instance with D 1 ns before the edge): the push-out criterion of the commercial
    characterisers. A level-only criterion would give the metastability point (about 0.1 ns at
    tt, where Q still resolves to the new value but 40 % late), which no timing path can use.
  - hold (the old value is kept): Q stays on the old side with >= 50 % of S during the whole run
    (a receiving pair switches at the zero crossing; 50 % keeps half the swing as noise margin).
  Both margins (push-out, glitch depth) are continuous in x: a coarse round (x = -0.4 .. 0.4 ns
  in 0.2 ns steps, plus the reference) brackets each boundary, then rounds of two instances
  10 ps either side of the interpolated zero until the failing and passing instances are at
  most 20 ps apart (at most 4 rounds; each round is one ngspice deck, both D edges); the
  constraint is the zero of the margin interpolated linearly between them. The delay read
  near the push-out point scatters by about 2 ps between neighbouring instances, i.e. about
  +-5 ps in setup. Tables 1 x 1 at the measured slews (index_1 the CLK slew, index_2 the D
  slew, 20-80 % of the differential step within the run; the D slews agree with the D->Q
  tables' first index within 1 %). Measured (D rise / D fall; Q load 0.5 fF; D slew 0.61 / 0.57
  ns at tt, 0.64 / 0.59 ns at ss; CLK falling slew 0.52 ns at tt, 0.58 ns at ss):

  | corner | setup (ns)    | hold (ns)     | transparent D->Q (ns) |
  |--------|---------------|---------------|-----------------------|
  | tt     | 0.324 / 0.341 | 0.018 / 0.016 | 0.217 / 0.216         |
  | ss     | 0.335 / 0.363 | 0.019 / 0.018 | 0.230 / 0.229         |

  (ss barely slower: the FSCL tail current is set by the bias mirror from Iref, not by the
  corner.) libcheck.check_latch bounds them by physics: setup + hold >= 0 (at one offset Q
  cannot both take the new value and keep the old), hold <= the CLK slew (after the closing
  edge the input pair is off), setup <= D->Q delay + CLK slew (D that has reached Q before the
  clock starts to close is not pushed out).
- **Power.** leakage_power per input state and cell_leakage_power (their mean) = VDD x I(VPWR)
  at DC with the inputs held by their drivers: the FSCL tail current, about 30 uA per gate, i.e.
  ~55 uW. internal_power (on the true output, once per pair) = the supply energy over the edge's
  window above the static current (the current of a current-steering gate is constant, so this
  is small; no C_load*VDD^2 is subtracted for a pair; fscl_out_1's CMOS output: as the CMOS cells).
- **Input capacitance** of each pin of a pair: the charge through a 0 V source in front of the pin
  over an edge divided by the pin's voltage step, at the table point (slew index 1, load index 0).
- **Bias pins** (VBN, VBP, VREF; dsll_vref_1's VBP) are `direction : input` pins without arcs
  (static nets) with a `capacitance` (`run_biascap`): ngspice AC at the operating point, a 0 V
  source with AC 1 V in series with that pin only, C = Im(I / V(pin)) / (2 pi x 1 MHz), one
  instance per (pin, input state) on one bench per cell (bias mirror, VREF, inputs held by
  their drivers at DC); written is the larger of inputs all 0 / all 1 (the latch with CLK = 1:
  with CLK = 0 its state is whatever the operating point found); the states differ by <= 9 %.
  Measured at tt (ss within 5 %): VBN 9.5-11.9 fF on the FSCL gates (fscl_in_1 14.7 fF),
  VBP 11.3-12.5 fF (fscl_out_1 2.1 fF), dsll_inv_1 VREF 5.3 fF, dsll_vref_1 VBP 17.0 fF.
  OpenSTA reads and links them without a warning. fscl_bias_1: VBN `inout`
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
- `compare.py` (`make cells-compare`) writes reports/cells.md: every row simulated (ours, hd and hs, each Magic R+C extracted from its GDS), one ngspice deck per function, FSCL/DSLL pairs on their driver cells read between two measured slews that bracket the stated one; each cell's own Liberty delay beside its simulated one.
