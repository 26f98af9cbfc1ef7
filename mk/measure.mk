# The adder measurement (issue 7), not part of `make test` (ngspice on two extracted blocks):
#   make measure   adder8 (make block-adder8) and hdfa8 (8 x sky130_fd_sc_hd__fa_1, flow/hdfa8/,
#                  routed by ORFS on the stock sky130hd platform), both Magic R+C extracted and
#                  simulated in ngspice at tt (sim/block/measure.py) -> reports/adder8.md
HDFA8_ORFS = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	WORK_HOME=$(ORFS_WORK) UG130_ROOT=$(CURDIR) NUM_CORES=$(BLOCK_CORES) \
	DESIGN_CONFIG=$(CURDIR)/flow/hdfa8/config.mk

.PHONY: measure measure-hdfa8-route
measure-hdfa8-route:
	$(HDFA8_ORFS)

measure: block-adder8 measure-hdfa8-route | $(VENV)
	$(PY) sim/block/measure.py --out build/measure --report reports/adder8.md
