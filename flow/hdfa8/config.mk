# hdfa8 on the stock sky130hd platform (the adder measurement's reference, make measure).
# Run through mk/measure.mk: PLATFORM_DIR is the platform in $(FLOW_HOME), untouched.
export DESIGN_NAME = hdfa8
export PLATFORM = sky130hd

export VERILOG_FILES = $(UG130_ROOT)/flow/hdfa8/hdfa8.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(UG130_ROOT)/flow/adder8/constraint.sdc

# Pinned runs (issue 12): the detailed router's seed, as flow/platform/ug130.mk sets it for our blocks.
export OR_SEED = 1

# The chain is kept as written (no buffering, resizing) as adder8 is.
export PRE_FLOORPLAN_TCL = $(UG130_ROOT)/flow/hdfa8/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1

# 16 rows of 2.72 um; the platform's met5 straps need a core of about 45 um.
export DIE_AREA = 0 0 60.26 59.84
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.30
