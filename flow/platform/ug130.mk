# ug130_cml on sky130hs: appended to the run-time copy of the platform's config.mk
# (build/orfs/platform/sky130hs/config.mk, made by mk/block.mk).  Everything here overrides
# the platform's own settings; nothing under $(FLOW_HOME) is edited.
UG130_ROOT ?= $(abspath $(PLATFORM_DIR)/../../../..)

# Our cells join through ADDITIONAL_LEFS / ADDITIONAL_LIBS / ADDITIONAL_GDS (set per block).
# The copied tech LEF carries our SITE and the nwell/pwell MASTERSLICE layers
# (mk/block.mk patches it), so the cells' VPB (nwell) and VNB (pwell) pins survive.
export PLACE_SITE = ug130_cml_site

# Pinned runs (issue 12): the detailed router's seed, for every block on this platform.  ORFS's
# detail_route.tcl passes it as `detailed_route -or_seed`.  It seeds the router's net-order shuffle,
# done only when OR_K > 0 (unset here, as in ORFS); flow/README.md ("Pinned runs") shows that two
# runs from clean give the same layout at every stage, with or without it.
export OR_SEED = 1

# Keep every kit cell out.  No kit cell is needed by the platform once the variables below
# point at our cells (tap, fill, tie, buffer); the flow checks the final DEF for kit cells.
export DONT_USE_CELLS += sky130_fd_sc_hs__*

export TAP_CELL_NAME = ug130_cml__tap_1
export TAPCELL_TCL = $(UG130_ROOT)/flow/platform/tapcell.tcl
export PDN_TCL = $(UG130_ROOT)/flow/platform/pdn.tcl
export FILL_CELLS = ug130_cml__fill_1 ug130_cml__fill_2 ug130_cml__fill_4 ug130_cml__fill_8
export TIEHI_CELL_AND_PORT = ug130_cml__cmos_tiehi_1 HI
export TIELO_CELL_AND_PORT = ug130_cml__cmos_tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = ug130_cml__cmos_buf_1 A X
export ABC_DRIVER_CELL = ug130_cml__cmos_buf_1
export REMOVE_CELLS_FOR_LEC = ug130_cml__tap_1

# The supply nets are VPWR/VGND, as the cells name them.
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0

# Per block: mk/block.mk passes UG130_BLOCK_GDS (the GDS of the cells the block uses),
# UG130_LEF (lib/ug130_cml.lef) and UG130_LIBERTY (lib/ug130_cml__tt_025C_1v80.lib).
export ADDITIONAL_LEFS = $(UG130_LEF)
export ADDITIONAL_LIBS = $(UG130_LIBERTY)
export ADDITIONAL_GDS = $(UG130_BLOCK_GDS)

# Every block is a hand-written structural netlist, given as the synthesised netlist: the flow
# must not remove, resize or add cells (dont_touch.tcl marks every instance before floorplan).
export PRE_FLOORPLAN_TCL = $(UG130_ROOT)/flow/platform/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
# No timing repair after global routing: the netlist is dont_touch, and the resizer cannot build
# a tree for a bias net whose met2 strap pins touch across abutting FSCL cells (RSZ-0074 "found
# route to 18 pins, expected 17" on allcells' VBN net).
export SKIP_INCREMENTAL_REPAIR = 1
