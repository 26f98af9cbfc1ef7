# Extracted-netlist electrical test (issue 5). Included by the top Makefile (PY, VENV, CELLS, LIB).
#   make sim   Magic R+C extraction of every cell into build/extract/<cell>/, ngspice at tt and ss,
#              reports/electrical.csv and reports/electrical.md. Exit non-zero on any failure.
EXTRACT_SRC := sim/extract/ugsim.py sim/extract/electrical.py src/ug130/tools.py src/ug130/pex.py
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

TEST_DEPS += reports/electrical.csv
