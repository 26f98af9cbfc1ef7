# adder8 on sky130hs with ug130_cml (issue 7): the thesis's 8-bit FSCL carry-ripple adder.
# Run through `make block-adder8` (mk/block.mk), which sets PLATFORM_DIR, UG130_ROOT,
# UG130_LIBERTY and UG130_BLOCK_GDS.
export DESIGN_NAME = adder8
export PLATFORM = sky130hs

# The hand-written netlist is the synthesised netlist: Yosys is skipped.
export VERILOG_FILES = $(UG130_ROOT)/flow/adder8/adder8.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(UG130_ROOT)/flow/adder8/constraint.sdc

# 16 rows of 100.8 um (210 sites); core edges on the site and row grid, the lower edge on a 6.66
# multiple (PDN followpins pitch).
export DIE_AREA = 0 0 110.4 66.6
export CORE_AREA = 4.8 6.66 105.6 59.94
export PLACE_DENSITY = 0.50
