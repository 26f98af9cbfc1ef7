# Extracted-netlist electrical test (issue 5). Included by the top Makefile (PY, VENV, CELLS, LIB).
#   make sim   Magic R+C extraction of every cell into build/extract/<cell>/, ngspice at tt and ss,
#              reports/electrical.csv and reports/electrical.md. Exit non-zero on any failure.
EXTRACT_SRC := sim/extract/ugsim.py sim/extract/electrical.py src/ug130/tools.py
SIM_SRC := $(EXTRACT_SRC) sim/extract/cells.toml sim/extract/electrical.sp.in \
	$(wildcard cells/verilog/*.v) $(wildcard cells/spice/*.spice)
EXTRACTED := $(patsubst %,build/extract/%.done,$(CELLS))

.PHONY: sim extract
extract: $(EXTRACTED)

build/extract/%.done: build/gds/%.gds $(EXTRACT_SRC) $(VENV)
	@mkdir -p build/extract
	$(PY) sim/extract/electrical.py extract $*
	touch $@

sim: reports/electrical.csv
reports/electrical.csv reports/electrical.md &: $(EXTRACTED) $(SIM_SRC)
	$(PY) sim/extract/electrical.py run

# Not yet part of `make test`: `make sim` fails on a real fault, fscl_bias_1's alpha in a loaded
# extracted fscl_buf_1 at ss (1.145 < 1.15; reports/electrical.md).  It joins TEST_DEPS, with
# tests/test_electrical.py, once the cell is fixed (issue 5).
