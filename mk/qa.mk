# QA kit runs (issue 6). Included by the top Makefile, which defines PY and VENV.
HD_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HS_DIR   := $(FLOW_HOME)/platforms/sky130hs
QA_JOBS  ?= 2
QA_TOOL  := build/venv/bin/ulna-gauge

.PHONY: qa qa-hd qa-hs qa-ug130 qa-test
qa: qa-hd qa-hs qa-ug130

# Our own library: must be free of hard findings (exit 0).
build/gds/$(LIB).gds: $(GDS)
	$(PY) -m ug130.build --merge $@ $(GDS)

qa-ug130: build/gds/$(LIB).gds lib/$(LIB).lef $(VENV)
	@mkdir -p build/qa/$(LIB) reports/qa
	$(QA_TOOL) check --gds build/gds/$(LIB).gds --lef lib/$(LIB).lef --tech tech/template.toml --verilog cells/verilog \
	  --name $(LIB) -j $(QA_JOBS) --out build/qa/$(LIB) --json build/qa/$(LIB).json \
	  --report-md reports/qa/$(LIB).md

# The kit's high-density library: findings need not be zero (exit 1 = hard findings, accepted here);
# exit 2 (bad input / tool failure) fails the target.
qa-hd: $(VENV)
	@mkdir -p build/qa/sky130_fd_sc_hd reports/qa
	$(QA_TOOL) check --gds $(HD_DIR)/gds/sky130_fd_sc_hd.gds --lef $(HD_DIR)/lef/sky130_fd_sc_hd.lef \
	  --lib $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	  --tech $(HD_DIR)/techlef/sky130_fd_sc_hd__nom.tlef --name sky130_fd_sc_hd -j $(QA_JOBS) \
	  --out build/qa/sky130_fd_sc_hd --json build/qa/sky130_fd_sc_hd.json \
	  --report-md build/qa/sky130_fd_sc_hd/report.md; rc=$$?; test $$rc -le 1
	cat build/qa/sky130_fd_sc_hd/report.md reports/qa/sky130_fd_sc_hd.spotcheck.md > reports/qa/sky130_fd_sc_hd.md

# The kit's high-speed library from the ORFS platform folder (no SPICE there); same acceptance as qa-hd.
qa-hs: $(VENV)
	@mkdir -p build/qa/sky130_fd_sc_hs reports/qa
	$(QA_TOOL) check --gds $(HS_DIR)/gds/sky130_fd_sc_hs.gds --lef $(HS_DIR)/lef/sky130_fd_sc_hs_merged.lef \
	  --lib $(HS_DIR)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib \
	  --tech $(HS_DIR)/lef/sky130_fd_sc_hs.tlef --name sky130_fd_sc_hs -j $(QA_JOBS) \
	  --out build/qa/sky130_fd_sc_hs --json build/qa/sky130_fd_sc_hs.json \
	  --report-md build/qa/sky130_fd_sc_hs/report.md; rc=$$?; test $$rc -le 1
	cat build/qa/sky130_fd_sc_hs/report.md reports/qa/sky130_fd_sc_hs.spotcheck.md > reports/qa/sky130_fd_sc_hs.md

qa-test: $(VENV)
	$(PY) -m pytest -q tests/test_qa_checks.py tests/test_qa_function.py

# Benchmark (not a timed test): the kit on all of sky130_fd_sc_hd (-j $(QA_JOBS)) beside Magic drc(full)
# on a 40-cell sample, extrapolated.
.PHONY: qa-bench
qa-bench: $(VENV)
	@mkdir -p reports/qa
	$(PY) -m ulna_gauge.bench --jobs $(QA_JOBS) --magic-sample 40 --out reports/qa/benchmark.md
