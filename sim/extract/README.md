# Extracted-netlist simulation (issue 5)

`make sim` (mk/sim.mk): Magic R+C extraction of every cell (`electrical.py extract CELL` ->
build/extract/CELL/CELL.rc.spice, via `ug130.tools.magic_extract(mode="rc")`), then
`electrical.py run`: one ngspice process per corner (tt: 1.8 V, 25 C; ss: ss models,
1.8 V, 25 C: the library is specified at VDD = 1.8 V) holds
every cell of the library with its own sources; writes reports/electrical.csv and .md and exits
1 with one `FAIL <cell> corner <c>: vector ..., measured levels, thresholds` line per failure.

- `cells.toml`: the per-cell description (kind of test, family, load gate, thresholds, corners;
  `pairs` for differential inputs/outputs, `bias` for VBN/VBP). Inputs and outputs come from the
  Verilog model. A cell in cells/spice/ without a description is an error, never skipped.
- `ugsim.py`: descriptions, Verilog ports, Icarus runs of the Verilog model, extraction, ngspice runner.
- `electrical.py` + `electrical.sp.in`: the deck and the checks (stated in reports/electrical.md).

Differential cells (`family = "fscl"` / `"cvsl"`, `pairs = {true = complement}`): logic value =
sign(X - X_N). FSCL input pairs are driven by extracted `fscl_in_1` -> `fscl_buf_1` from a CMOS PWL
source (100 ps edges), each output pair is loaded by one extracted `fscl_buf_1`, and every gate of
a bench is biased by one extracted `fscl_bias_1` fed by Iref (tech/sizing.toml `bias.iref_ua`) into
VBN: no ideal bias source. Stated swing |X - X_N| >= 0.8 x `design.swing_target` (280 mV). A cell
whose inputs and outputs are of different families (the restorer `fscl_out_1`) names its
`in_family`. `kind = "bias"` (fscl_bias_1): VBN, VBP, I1 and alpha = I2/I1 (device currents) in a
loaded extracted fscl_buf_1, windows in cells.toml. A new cell of a described family needs only its
cells.toml entry. Deck: `save` keeps only the measured nodes, `tran 10p T 0 50p`.

Sequential cells: `sequence` in cells.toml (vectors over the logical inputs; `fscl_latch_1`:
15 vectors over [D, CLK], one input changing per vector, transparent with D toggling, hold at Q = 1
and Q = 0 with D toggling), compared with the Verilog model run by Icarus on the same sequence.
DSLL (`family = "dsll"`, `dsll_inv_1`): input pairs driven by one extracted `dsll_inv_1`
(`driver_gate`, its inversion taken from its Verilog model) from two complementary CMOS PWL
sources, one extracted `dsll_inv_1` load; VREF from ONE extracted `dsll_vref_1` (the family's
`vref_gen`, the library's reference cell) per bench, fed by VBP of one extracted `fscl_bias_1`
(no ideal source on VREF, no bench-only generator); each rail at a DSLL level (high >= 0.9 V, low <= 0.18 V; `high_min_v`/`low_max_v`),
stated swing 720 mV, 8 ns per vector at tt and 12 ns at ss (the DSLL pair settles slowly).

ngspice's stderr is read apart from its stdout (a gmin-stepping note once cut a printed value).

Fixed fault: `fscl_bias_1` at ss (ss models, 1.8 V, 25 C) first gave mean alpha 1.145 in the
extracted `fscl_buf_1` (window 1.15..1.25). Removing one class of parasitics at a time showed the
cause: 354 ohm, mostly licon resistance, between VPWR and the source column shared by the two PMOS
current sources (~30 uA), which degenerated them (I2 -5 %). Rail source columns now carry as many
licons as the diffusion holds (`Diff._rail_licons`): 250 ohm, alpha 1.166 tt / 1.158 ss. The ss
margin to the window is thin (0.008). At ss 1.6 V / 100 C alpha was 0.98 (PMOS sources out of
saturation): the reduced-swing families are not specified below 1.8 V.

`kind = "vref"` (dsll_vref_1): the extracted cell and its schematic on VBP of one extracted
`fscl_bias_1`; VREF in 1.2..1.8 V and within `max_dev_mv` = 5 mV of the schematic's (measured
0.1 mV tt, 0.06 mV ss); one extracted `dsll_inv_1` per input value on that VREF at the DSLL levels.
The limit was 50 mV: a cut between the divider and the clamp replica (VREF pulled to VDD) moved VREF
by only 31 mV tt / 12 mV ss and passed, since the clean VREF is within 32 mV of VDD; the test's
damaged copies (divider output shorted to VGND; cut) are now caught at tt and ss.
