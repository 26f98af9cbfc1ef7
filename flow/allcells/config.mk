# allcells on sky130hs with ug130_cml (issue 7): every row cell of the library.
# Run through `make block-allcells` (mk/block.mk), which sets PLATFORM_DIR, UG130_ROOT and
# UG130_BLOCK_CELLS (the cells whose GDS is merged).
export DESIGN_NAME = allcells
export PLATFORM = sky130hs

# The hand-written netlist is the synthesised netlist: Yosys is skipped.
export VERILOG_FILES = $(UG130_ROOT)/flow/allcells/allcells.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(UG130_ROOT)/flow/allcells/constraint.sdc

# Core edges on the 0.48 site and 3.33 row grid, the lower edge on a 6.66 multiple (PDN
# followpins pitch); the platform's met5 straps (pitch 27.2, offset 13.6) need a core of about
# 45 um or more.  20 rows of 79.68 um.
export DIE_AREA = 0 0 89.28 79.92
export CORE_AREA = 4.8 6.66 84.48 73.26
export PLACE_DENSITY = 0.45
