# flow/: blocks placed and routed by OpenROAD-flow-scripts on sky130hs (issue 7)

```
make block                  # every block (BLOCKS in mk/block.mk: allcells adder8); part of make test;
                            #   the table of every block -> build/block/block.md
make block-report           # make block, then that table copied to reports/block.md (to commit)
make block-allcells         # one block: ORFS place & route, then sign-off of the merged GDS
make block-adder8
make block-NAME-clean       # drop a block's ORFS results (ORFS is incremental on its own files)
make measure                # adder8 and the sky130_fd_sc_hd__fa_1 chain, extracted, in ngspice
                            #   -> reports/adder8.md (not in make test)
BLOCK_CORES=2               # NUM_CORES given to ORFS (default 2, the CI size; the layout does not
                            #   depend on it, "Pinned runs")
```
Everything is written under `build/`: `build/orfs/` (platform copy, ORFS work),
`build/block/<design>/` (sign-off: `signoff.md`, `signoff.json`, read by `tests/test_block.py`),
`build/measure/` (extraction and ngspice decks of `make measure`).  Nothing under `$FLOW_HOME`
is edited.  `make block` reads `lib/ug130_cml.lef` and `lib/ug130_cml__tt_025C_1v80.lib`; it stops
with one line naming the Liberty if a cell of the block has no Liberty cell there.  (For
development only, `UG130_LIBERTY=` / `UG130_LEF=` point a run at other files; CI never sets them.)

## Blocks
| block | what | die |
|---|---|---|
| `allcells/` | every cell of the library at least once (the sign-off fails if a cell with a schematic in `cells/spice/` is not placed): the CMOS cells, every FSCL cell, CVSL, DSLL and `dsll_vref_1`, decaps instantiated, taps and fill placed by the flow.  Dual-rail nets pin to pin (X -> A, X_N -> A_N).  One `fscl_bias_1`: its VBN is the top-level port `iref` (reference current in) and the VBN net of every FSCL cell; its VBP output feeds every FSCL cell and `dsll_vref_1`, whose VREF feeds `dsll_inv_1`. | 89.28 x 79.92 um, 20 rows |
| `adder8/` | the thesis's 8-bit FSCL carry-ripple adder (Section 4.7): per bit `fscl_facarry_1` + `fscl_fasum_1` on dual-rail nets, `fscl_in_1` on A[7:0], B[7:0], CI, `fscl_out_1` on S[7:0] and CO, one `fscl_bias_1` (VBN = port `IREF`) | 110.4 x 66.6 um, 16 rows |
| `hdfa8/` | not ours: 8 x `sky130_fd_sc_hd__fa_1` in a ripple chain on the stock sky130hd platform, the reference of `make measure` (never signed off as a ug130_cml block) | 60.26 x 59.84 um |

Each netlist is hand-written structural Verilog given to ORFS as the synthesised netlist
(`SYNTH_NETLIST_FILES`, Yosys skipped) and kept as written (`platform/dont_touch.tcl`).
`allcells_cmos` (the CMOS-only block of the first session) is gone: `allcells` places every
cell it had and more.

A new block: `flow/NAME/{NAME.v,config.mk,constraint.sdc}` and its name in `BLOCKS` in
`mk/block.mk`.  The macro `BLOCK_RULES` gives it its rules; the cells whose GDS is merged and
whose schematics LVS reads are every `ug130_cml__*` cell its netlist names plus the flow's tap
and fill cells (for `allcells`, every cell of the library).

## Files
| file | what |
|---|---|
| `platform/ug130.mk` | appended to the run-time copy of sky130hs's `config.mk`: our SITE, tap, fill, tie and buffer cells, `DONT_USE_CELLS += sky130_fd_sc_hs__*`, our tapcell and pdn scripts, `ADDITIONAL_LEFS/LIBS/GDS`, the dont_touch pre-floorplan script, no post-GRT repair |
| `platform/patch_tlef.py` | copy of the sky130hs tech LEF with `SITE ug130_cml_site` (from `lib/ug130_cml_tech.lef`) and `nwell`/`pwell` MASTERSLICE layers |
| `platform/patch_lyt.py` | copy of `sky130hs.lyt` with sky130hd's LEF/DEF reader options (see "what broke") |
| `platform/tapcell.tcl` | `ug130_cml__tap_1`, `-distance 14` (`tech/template.toml` [tap] row_tap_pitch) |
| `platform/pdn.tcl`, `platform/global_connect.tcl` | VPWR/VGND on the met1 rails (followpins) + met4/met5 straps; VPB -> VPWR, VNB -> VGND; nothing else |
| `platform/dont_touch.tcl` | `PRE_FLOORPLAN_TCL`: the hand-written netlist is kept as written |
| `block_signoff.py` | placed-cell check, bias-pin check, edge-strap check, Magic drc(full), the kit's KLayout deck (feol, beol, offgrid), netgen LVS |
| `hdfa8/` | config, netlist and dont_touch script of the hd reference chain (stock platform) |

The platform copy (`mk/block.mk`, target `block-platform`) is `build/orfs/platform/sky130hs/`:
small files copied, `lib/` and `gds/` linked to the originals, the tech LEF and `.lyt` patched,
`include flow/platform/ug130.mk` appended to `config.mk`.  ORFS is run with
`PLATFORM_DIR=` that folder (the folder keeps the name `sky130hs`: ORFS derives the `.lyt` name
and its result paths from `PLATFORM`).

## Kit cells
`DONT_USE_CELLS += sky130_fd_sc_hs__*` and every platform variable that names a kit cell is
pointed at ours (`TAP_CELL_NAME`, `FILL_CELLS`, `TIEHI/TIELO_CELL_AND_PORT`,
`MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL`).  The platform needs **no** kit cell for either block:
Yosys is skipped, there is no clock tree, no buffer is inserted (dont_touch, `DONT_BUFFER_PORTS`,
no post-GRT repair) and no antenna diode was needed (0 antenna violations on both blocks).  The
kit's hs LEF, Liberty and GDS are still read by the platform (its own files);
`block_signoff.py` fails if any placed cell is not `ug130_cml__*`.  If antenna repair ever needs a
diode, our library has none: that would be the first kit cell the platform needs.

## Bias nets
VBN, VBP (and the DSLL VREF) are 0.28-wide met2 straps across the cells at fixed heights (VBN
1.06-1.34, VBP 2.02-2.30, VREF 2.50-2.78 um in an unflipped row).  They are written in the
netlists as ordinary nets from `fscl_bias_1` (and `dsll_vref_1`) to every cell that has the pin;
`global_connect.tcl` only matches `^VPWR$ ^VPB$ ^VGND$ ^VNB$`, and they are not in the PDN.
Abutting cells join their straps.  That is safe only if no two differently named straps of the
cells in a block sit at overlapping heights (within met2 spacing): `block_signoff.py` checks it
from the LEF for every pair of edge-reaching met2 pins of the placed cells ("edge straps"), and
fails on any pair (a LEF with the DSLL VREF moved to the VBP height is caught,
`tests/test_block.py`).  All rows of a block share one orientation per row, so the heights are
the same for every cell of a row.  That the router reached every instance's strap, and that no
strap joined another net, is shown by LVS: the layout is compared, pin by pin, with OpenROAD's
powered netlist in which every FSCL cell's VBN/VBP is on `iref`/`vbp`; a missing connection or a
short gives a mismatch.  `block_signoff.py` also fails if any VBN/VBP/VREF pin is on VPWR/VGND.

## Sign-off (`flow/block_signoff.py`)
On `6_final.gds` (our cell GDS merged by ORFS through `ADDITIONAL_GDS`):
1. DEF components: only `ug130_cml__*`, every listed cell used; OpenROAD's detailed-route DRC
   count (`5_2_route.json`) is 0.
2. Edge straps of different names at one height (above), from the LEF the block was routed with.
3. `openroad`: `read_db 6_final.odb; write_verilog -include_pwr_gnd` (physical cells kept).
   Any instance pin named `VBN`, `VBP` or `VREF` on `VPWR`/`VGND` is a failure.
4. Magic `drc(full)` (boxes counted) and `sky130A_mr.drc` with feol, beol, offgrid.
5. Magic extraction (`ext2spice lvs`) of the merged GDS; netgen reads the rendered cell
   schematics (`build/block/spice/`, from `cells/spice/*.spice[.in]` and `tech/sizing.toml`) and the
   powered Verilog into one netlist and compares.
Pass = all counts zero and "Circuits match uniquely" without property errors.  Output:
`build/block/<design>/signoff.md` and `signoff.json`; exit 1 on a failure, 2 on a tool error.
`tests/test_block.py` asserts the results of both blocks, and that netgen on adder8's own
extraction fails against its powered netlist with two outputs swapped.

## What broke, and the fix
- **The routing landed on made-up GDS layers.** ORFS's `sky130hs.lyt` uses the old KLayout keys
  `<routing-suffix>`, `<via-geometry-suffix>`, `<pins-suffix>`; KLayout 0.30 ignores them, so
  `def2stream` wrote met1 as 5/0, met2 as 7/0 ...  Fix: the platform copy takes sky130hd.lyt's
  `<lefdef>` block (`patch_lyt.py`).  A platform fault, not ours.
- **VPB/VNB dropped.** Our LEF puts VPB on `nwell` and VNB on `pwell`; the sky130hs tech LEF has
  neither layer.  `patch_tlef.py` adds them as MASTERSLICE layers.
- **`set_dont_touch` skips `global_connect`.**  `dont_touch.tcl` runs the global connections first.
- **PDN-0185 on a small core.** The platform's met5 straps (pitch 27.2, offset 13.6) need a core
  of about 45 um; the core's lower edge sits on a multiple of 6.66 (two rows).
- **RSZ-0074 on the bias net.** After global routing the resizer's incremental repair could not
  build a tree for `iref` ("found route to 18 pins, expected 17"): the VBN straps of abutting FSCL
  cells touch, so two pins share a route point.  The netlists are dont_touch, so that repair has
  nothing to do: `SKIP_INCREMENTAL_REPAIR = 1` (`platform/ug130.mk`).  The detailed router
  connects every strap (LVS).
- **netgen folds case.**  An internal net `a[0]` and the port `A[0]` became one net in netgen's
  reading of the Verilog (LVS failed with every input joined to its converter's output).  Internal
  nets never differ from a port only by case (`adder8.v` uses `fa`, `fb`, `fc`, `fs`).
- **Order-only prerequisites are still remade.**  `mk/block.mk` only tests that the lib/ files
  exist.

## Pinned runs (issue 12)
Two `make block` runs from clean give the same layout, byte for byte, and so the same
`reports/block.md`; `tests/test_block.py` holds every later run to it.
- **The seed.** `OR_SEED = 1` (`platform/ug130.mk` for every block on our platform,
  `hdfa8/config.mk` for the hd reference); ORFS's `detail_route.tcl` passes it as
  `detailed_route -or_seed 1`, and `tests/test_block.py` reads that from each block's
  `5_2_route.log`.  It seeds the detailed router's shuffle of the net order, which the router
  does only when `OR_K` > 0 (`detailed_route -or_k`).  ORFS leaves `OR_K` unset (0), and so do we:
  the net order is the router's own sort.  Tried on allcells' `5_1_grt.odb`
  (2 threads): `-or_seed 1` and `-or_seed 2` gave the same odb (1270 um, 353 vias, as
  `make block`); with `-or_k 1` they gave 1288 um / 347 vias and 1321 um / 346 vias.  A run before
  `OR_SEED` was set (the lead's, in /work/main; its log: 2 threads, no `-or_seed`) gave odbs
  identical to the seeded runs at every stage.
  The seed is set so that a run with `OR_K` > 0 stays pinned; with `OR_K` unset it changes nothing.
- **Nothing else needed pinning.** Every stage was compared, not only the table: ORFS's
  metrics JSON of each stage (all keys), the sha1 of every stage's `.odb` (`1_synth` to
  `6_final`, also written out as DEF and compared), `6_final.def` and `.v`, `signoff.json`, and
  the merged `6_final.gds` (KLayout `LayoutDiff`: same cells and geometry; the files differ from
  byte 20, the library's date in the header).  Runs, each from clean on its own copy of the tree
  (B's copy was taken after A's run and carried other work in progress in `src/` and
  `block_signoff.py`; the cells' GDS merged into `6_final.gds` came out the same).  A and B were
  compared in all of the above; C, D and the lead's run by every stage's odb sha1 and the table.
  C and D ran at the same time.

  | run | folder | cores (taskset) | BLOCK_CORES | result |
  |---|---|---|---|---|
  | A | /work/tmp/blkA | 6,7 | 2 | reference |
  | B | /work/tmp/blkB_second_clone | 6,7 | 2 | identical to A |
  | C | /work/tmp/blkA (ORFS results removed) | 6 | 1 | identical to A |
  | D | /work/tmp/blkB_second_clone (ORFS results removed) | 7 | 4 | identical to A |
  | lead | /work/main (no `OR_SEED`) | 0-5 | 2 | identical to A |

  So the result depends neither on the clone's absolute path (CI's temporary clone), nor on
  `OR_SEED` (while `OR_K` is unset), nor on the thread count (1, 2, 4).  `BLOCK_CORES` stays 2,
  CI's size, for the run time only.  hdfa8 (`make measure-hdfa8-route`, 2 cores, twice from
  clean, 46 s each): the same odbs at every stage, 761 um and 83 vias, `-or_seed 1` in its log.
- **What does move the figures:** the inputs.  Global placement is timing-driven
  (`GPL_TIMING_DRIVEN`, ORFS default 1), so a new `lib/ug130_cml__tt_025C_1v80.lib` moves cells
  even though the netlist is dont_touch: the committed Liberty of d898b4b gives allcells 427 fill
  cells and adder8 362, where the report of 82bca85 (an earlier Liberty) had 410 and 366, and the
  Liberty of issue 13 (each capacitance extracted once) gives 411 and 364.  Such a
  commit runs `make block-report` and commits the new `reports/block.md`.

## Measured
`reports/block.md` (area, utilisation, fill, routed wire length and vias, route DRC, antenna,
edge straps, DRC/LVS counts; `make block-report`) and `reports/adder8.md` (`make measure`).
Run time of `make block` on 2 cores (issue 12, run A above): a fresh copy of the tree with the
venv made first (`make build/venv/.stamp`, 18 s), then
`/usr/bin/time taskset -c 6,7 make block BLOCK_CORES=2`: 7 min 0 s wall (9 min 27 s user), of
which the ORFS stages about 5 min 15 s (detailed routing 56 s allcells, 160 s adder8; global
routing 38 s, 20 s), the rest the cells' GDS (`make block` builds them) and the two sign-offs;
the lead's build ran on the other cores meanwhile.  Earlier (issue 7), BLOCK_CORES=2, both blocks
one after the other (make without -j), the platform copy and both blocks' ORFS results removed
first (`make block-allcells-clean block-adder8-clean; rm -rf build/orfs/platform build/block/spice`):
`time make block` 5 min 46 s wall (8 min 18 s user), each block's sign-off about 30 s of it, on
a machine also running other ngspice jobs.  That run read `lib/ug130_cml__tt_025C_1v80.lib` as
it stood in the working tree on 2026-12-16 05:16 UTC (differential cells included; committed
later with the DSLL rows re-characterised; `make test` re-runs both blocks on the committed file).  An earlier run with a development Liberty (pin-only differential cells) gave the same
counts in 6 min 46 s.
`make measure`: 11 min 47 s wall after `make block` (ORFS incremental; the two ngspice runs in
parallel, adder8's the longer, ~14k R and ~10k C at the top level).

## Notes and not done
- `make block` (and so `make test`) needs Liberty for every logic cell of both blocks in
  `lib/ug130_cml__tt_025C_1v80.lib`; without it the block stops with one line,
  `block.mk: ...lib: no Liberty for <cells>`.
- The DSLL cells keep the limits stated in the top README (VREF at 1.8 V).
