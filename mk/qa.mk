# QA kit runs (issue 6). Included by the top Makefile, which defines PY and VENV.
HD_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HS_DIR   := $(FLOW_HOME)/platforms/sky130hs
# worker processes of each ulna-gauge run: the CPUs this make may run on (nproc honours taskset)
QA_JOBS  ?= $(shell nproc)
# the benchmark is stated for 2 workers (issue 6: the hd library within 2 minutes on 2 cores)
QA_BENCH_JOBS ?= 2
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

# The kit's libraries: findings need not be zero (exit 1 = hard findings, accepted here); exit 2 (bad
# input / tool failure) fails the target. hd from the PDK, hs from the ORFS platform folder (no SPICE
# there). One recipe: $(call qa_kit,NAME,GDS,LEF,LIB,TECHLEF).
define qa_kit
	@mkdir -p build/qa/$(1) reports/qa
	$(QA_TOOL) check --gds $(2) --lef $(3) --lib $(4) --tech $(5) --name $(1) -j $(QA_JOBS) \
	  --out build/qa/$(1) --json build/qa/$(1).json \
	  --report-md build/qa/$(1)/report.md; rc=$$?; test $$rc -le 1
	cat build/qa/$(1)/report.md reports/qa/$(1).spotcheck.md > reports/qa/$(1).md
endef

qa-hd: $(VENV)
	$(call qa_kit,sky130_fd_sc_hd,$(HD_DIR)/gds/sky130_fd_sc_hd.gds,$(HD_DIR)/lef/sky130_fd_sc_hd.lef,$(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib,$(HD_DIR)/techlef/sky130_fd_sc_hd__nom.tlef)

qa-hs: $(VENV)
	$(call qa_kit,sky130_fd_sc_hs,$(HS_DIR)/gds/sky130_fd_sc_hs.gds,$(HS_DIR)/lef/sky130_fd_sc_hs_merged.lef,$(HS_DIR)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib,$(HS_DIR)/lef/sky130_fd_sc_hs.tlef)

qa-test: $(VENV)
	$(PY) -m pytest -q tests/test_qa_checks.py tests/test_qa_function.py

# Benchmark (not a timed test): the kit on all of sky130_fd_sc_hd (-j $(QA_BENCH_JOBS)) beside Magic
# drc(full) on a 40-cell sample, extrapolated.
.PHONY: qa-bench
qa-bench: $(VENV)
	@mkdir -p reports/qa
	$(PY) -m ulna_gauge.bench --jobs $(QA_BENCH_JOBS) --magic-sample 40 --out reports/qa/benchmark.md
