# flow/: blocks placed and routed by OpenROAD-flow-scripts on sky130hs (issue 7)

```
make block-cmos          # allcells_cmos: ORFS place & route, then sign-off of the merged GDS
make block-cmos-clean    # drop its ORFS results (ORFS is incremental on its own files)
BLOCK_CORES=2            # NUM_CORES given to ORFS (default 2, the CI size)
```
Everything is written under `build/` (`build/orfs/` for the platform copy and the ORFS work,
`build/block/<design>/` for sign-off).  Nothing under `$FLOW_HOME` is edited.

## Files
| file | what |
|---|---|
| `platform/ug130.mk` | appended to the run-time copy of sky130hs's `config.mk`: our SITE, tap, fill, tie and buffer cells, `DONT_USE_CELLS += sky130_fd_sc_hs__*`, our tapcell and pdn scripts |
| `platform/patch_tlef.py` | copy of the sky130hs tech LEF with `SITE ug130_cml_site` (from `lib/ug130_cml_tech.lef`) and `nwell`/`pwell` MASTERSLICE layers |
| `platform/patch_lyt.py` | copy of `sky130hs.lyt` with sky130hd's LEF/DEF reader options (see "what broke") |
| `platform/tapcell.tcl` | `ug130_cml__tap_1` every 14 um (`tech/template.toml` [tap] row_tap_pitch) |
| `platform/pdn.tcl`, `platform/global_connect.tcl` | VPWR/VGND on the met1 rails (followpins) + met4/met5 straps; VPB -> VPWR, VNB -> VGND |
| `platform/dont_touch.tcl` | `PRE_FLOORPLAN_TCL`: the hand-written netlist is kept as written |
| `allcells_cmos/` | config.mk, the structural netlist (every CMOS row cell; decaps instantiated; taps and fill by the flow), SDC |
| `block_signoff.py` | placed-cell check, Magic drc(full), the kit's KLayout deck (feol, beol, offgrid), netgen LVS |

The platform copy (`mk/block.mk`, target `block-platform`) is `build/orfs/platform/sky130hs/`:
small files copied, `lib/` and `gds/` linked to the originals, the tech LEF and `.lyt` patched,
`include flow/platform/ug130.mk` appended to `config.mk`.  ORFS is run with
`PLATFORM_DIR=` that folder (the folder keeps the name `sky130hs`: ORFS derives the `.lyt` name
and its result paths from `PLATFORM`).

## Kit cells
`DONT_USE_CELLS += sky130_fd_sc_hs__*` and every platform variable that names a kit cell is
pointed at ours (`TAP_CELL_NAME`, `FILL_CELLS`, `TIEHI/TIELO_CELL_AND_PORT`,
`MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL`).  The platform needs **no** kit cell for this block:
Yosys is skipped (`SYNTH_NETLIST_FILES`), there is no clock tree and no antenna diode was
needed (0 antenna violations).  The kit's LEF, Liberty and GDS are still read by the platform;
`block_signoff.py` fails if any placed cell is not `ug130_cml__*`.  If antenna repair ever needs a
diode, our library has none: that would be the first kit cell the platform needs, and must be
stated (or a diode cell added to the library).

## Sign-off (`flow/block_signoff.py`)
On `6_final.gds` (our cell GDS merged by ORFS through `ADDITIONAL_GDS`):
1. DEF components: only `ug130_cml__*`, every listed cell used.
2. `openroad`: `read_db 6_final.odb; write_verilog -include_pwr_gnd` (physical cells kept: taps,
   fills and decaps are in the layout, so they are in the schematic too).  Any instance pin named
   `VBN`, `VBP` or `VREF` on `VPWR`/`VGND` is a failure.
3. Magic `drc(full)` (boxes counted) and `sky130A_mr.drc` with feol, beol, offgrid.
4. Magic extraction (`ext2spice lvs`) of the merged GDS; netgen reads the hand-written cell
   schematics (`cells/spice/*.spice`) and the powered Verilog into one netlist and compares.
Pass = all counts zero and "Circuits match uniquely" without property errors.  Output:
`build/block/<design>/signoff.md` and `signoff.json`; exit 1 on a failure, 2 on a tool error.

Damaged copies were caught by hand (not yet a test; see "not done"): a met1 rectangle 0.1 um from a
routed wire (Magic 11 boxes, KLayout 1), two routed signal wires swapped in the Verilog (LVS:
"Top level cell failed pin matching"), a routed met1 signal segment deleted from the GDS (LVS
fails).  Deleting a top-level met1 *followpin* strap does not fail LVS, and should not: the cells'
own abutted rails still carry VPWR/VGND.

## What broke, and the fix
- **The routing landed on made-up GDS layers.** ORFS's `sky130hs.lyt` uses the old KLayout keys
  `<routing-suffix>`, `<via-geometry-suffix>`, `<pins-suffix>`; KLayout 0.30 ignores them
  (`routing_suffix` reads back as ''), so `def2stream` wrote met1 as 5/0, met2 as 7/0 ... (KLayout's
  own numbering), Magic stopped with "Unknown layer/datatype", and any DRC on it would have
  missed the routing.  Fix: the platform copy takes sky130hd.lyt's `<lefdef>` block
  (`*-suffix-string` keys; the two layer maps are identical, `patch_lyt.py` checks).  This is a
  platform fault, not ours, and stock sky130hs designs have it too.  Check after a run: the top
  cell of `6_final.gds` has its routing on 68/20, 69/20 ... and vias on 67/44, 68/44 ...
- **VPB/VNB dropped.** Our LEF puts VPB on `nwell` and VNB on `pwell`; the sky130hs tech LEF has
  neither layer.  `patch_tlef.py` adds them as MASTERSLICE layers (as the kit's hd tech LEF
  has them); with them no "undefined layer" warning is left and the powered Verilog connects
  VPB/VNB, which LVS against our 6-pin cell schematics needs.  (Not re-measured without the patch.)
- **`set_dont_touch` skips `global_connect`.** Marking the hand-written instances dont_touch
  (so that `remove_buffers`/repair do not delete our buffers) makes later `global_connect` skip
  them (ODB-0383): their power pins stayed unconnected.  `dont_touch.tcl` runs the global
  connections first.
- **PDN-0185 on a small core.** The platform's met5 straps (pitch 27.2, offset 13.6) need a core
  of about 45 um; the block's die is 60 x 59.94 um.  The core's lower edge snaps to a multiple of
  6.66 (two rows), so CORE_AREA starts at 6.66.
- **Order-only prerequisites are still remade.** `| lib/ug130_cml.lef` in a rule made Make rerun
  `lefgen` over every GDS in build/gds (other engineers' work in progress) and rewrite the
  committed LEF.  `mk/block.mk` now only tests that the lib/ files exist.
- `set_dont_touch` takes one argument (a list), not one call per instance name pattern.

## Adding the differential cells (next engineer)
- **Liberty for every cell.**  ORFS links cells without Liberty (decaps warn ORD-2011, fine for
  physical-only cells), but timing repair, STA and the final report need every logic cell in
  `ADDITIONAL_LIBS`.  Add the differential cells' Liberty when it lands (both pins of each pair,
  bias pins declared so OpenROAD accepts them).
- **Bias nets are their own nets.** VBN/VBP are met2 straps fed by
  `ug130_cml__fscl_bias_1`: write them in the structural netlist as ordinary nets from the bias
  cell to every differential cell.  `global_connect.tcl` only matches `^VPWR$ ^VPB$ ^VGND$ ^VNB$`,
  so they are never joined to the supplies; `block_signoff.py` fails if one is.  Do not add them to
  the PDN.  If the router must not re-route the full-width straps that abut, check how OpenROAD
  treats pins that touch across abutment (it will see each cell's strap as a pin of the same net:
  fine) and keep `MIN_ROUTING_LAYER = met1` so it can drop vias onto them.
- Differential cells are up to 14.88 um wide, more than the 14 um tap pitch: `tapcell` then has to
  place taps around them; check Magic's LU.2/LU.3 (15 um) in the block report.
- A new block: copy `allcells_cmos/`, list its cells in `mk/block.mk` (`*_BLOCK_CELLS`: they give
  `ADDITIONAL_GDS` and the schematics netgen reads; cells with `.spice.in` schematics must be
  rendered first, `src/ug130/netlist.py`).
- The top Makefile's `block` target (declared .PHONY, no recipe yet) should be
  `block: block-cmos` (plus the later blocks).

## Measured (2 cores)
`rm -rf build/orfs && time make block-cmos`: 1 min 35 s wall in all, 1 min 24 s after
`make block-cmos-clean` (ORFS ~70-85 s: 26 logic/decap
cells, 24 taps, 215 fills, 14 rows; sign-off ~17 s).  Magic drc(full) 0, KLayout 0, LVS match,
0 antenna violations.

## Not done
- The differential cells and `adder8` (issue 7's main block); their Liberty is being written.
- The damage checks above are not yet a pytest; they were run from `build/block/damage/`.
- OpenROAD's own route DRC report (`5_route_drc.rpt`, empty on this run) is not gated; Magic and KLayout are.
