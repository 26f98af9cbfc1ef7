# allcells_cmos on sky130hs with ug130_cml (issue 7).  Run through `make block-cmos` (mk/block.mk),
# which makes the platform copy and sets PLATFORM_DIR and UG130_ROOT.
export DESIGN_NAME = allcells_cmos
export PLATFORM = sky130hs

UG130_CMOS_CELLS = cmos_buf_1 cmos_buf_2 cmos_inv_1 cmos_inv_2 cmos_tiehi_1 cmos_tielo_1 \
                   decap_6 decap_12 fill_1 fill_2 fill_4 fill_8 tap_1

# The hand-written netlist is the synthesised netlist: Yosys is skipped.
export VERILOG_FILES = $(UG130_ROOT)/flow/allcells_cmos/allcells_cmos.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(UG130_ROOT)/flow/allcells_cmos/constraint.sdc

export ADDITIONAL_LEFS = $(UG130_ROOT)/lib/ug130_cml.lef
export ADDITIONAL_LIBS = $(UG130_ROOT)/lib/ug130_cml__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(patsubst %,$(UG130_ROOT)/build/gds/ug130_cml__%.gds,$(UG130_CMOS_CELLS))

# 14 rows of 3.33 um (the lower core edge on a 6.66 multiple: PDN followpins pitch); edges on the 0.48 site and 3.33 row grid.  The platform's met5 straps
# (pitch 27.2, offset 13.6) need a core of about 45 um or more.
export DIE_AREA = 0 0 60.0 59.94
export CORE_AREA = 4.8 6.66 55.2 53.28

# The netlist is hand-written: the flow must not remove, resize or add cells.
# (flow/platform/dont_touch.tcl marks every instance dont_touch before floorplan repair.)
export PRE_FLOORPLAN_TCL = $(UG130_ROOT)/flow/platform/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export PLACE_DENSITY = 0.40
