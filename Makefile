# ulna-gauge: build the ug130_cml library, sign it off, run the QA kit.
#   make          venv, cells, sign-off table, LEF, QA kit on the library and the kit
#   make test     everything above that the tests need, then pytest
SHELL := /bin/bash
.SECONDEXPANSION:
PYTHON ?= python3
VENV := build/venv/.stamp
PY := build/venv/bin/python
LIB := ug130_cml

all: signoff lib area qa

# pyproject.toml's dependencies at the versions CI was run with (constraints.txt pins every package
# of the venv, transitive ones included).
$(VENV): pyproject.toml constraints.txt
	@mkdir -p build
	test -x build/venv/bin/python || $(PYTHON) -m venv build/venv
	build/venv/bin/python -c 'import tomllib; print("\n".join(tomllib.load(open("pyproject.toml","rb"))["project"]["dependencies"]))' > build/venv/requirements.txt
	build/venv/bin/pip install -q --disable-pip-version-check -c constraints.txt -r build/venv/requirements.txt
	@# src/ on the venv's path and the console script, without fetching build tools from PyPI
	build/venv/bin/python -c 'import sysconfig; open(sysconfig.get_paths()["purelib"] + "/ulna_gauge_src.pth", "w").write("$(CURDIR)/src\n")'
	printf '#!%s\nimport sys\nfrom ulna_gauge.cli import main\nsys.exit(main())\n' "$(CURDIR)/build/venv/bin/python" > build/venv/bin/ulna-gauge
	chmod +x build/venv/bin/ulna-gauge
	touch $@

# The cell list: one hand-written schematic per cell.
CELLS := $(sort $(basename $(notdir $(wildcard cells/spice/*.spice))) \
                $(basename $(basename $(notdir $(wildcard cells/spice/*.spice.in)))))
GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
SIGNOFF := $(patsubst %,build/signoff/%.csv,$(CELLS))
GEN_SRC := $(wildcard cells/layout/*.py) src/ug130/layout.py src/ug130/diff.py src/ug130/template.py \
           tech/template.toml tech/sizing.toml

.PHONY: all cells signoff lib area qa sizing sim block test clean
cells: $(GDS)

build/gds/%.gds: $(GEN_SRC) $(VENV)
	@mkdir -p build/gds
	$(PY) -m ug130.build $* $@

# Sign-off of one cell: needs the tap cell for the contexts.
build/signoff/%.csv: build/gds/%.gds build/gds/$(LIB)__tap_1.gds $$(wildcard cells/spice/%.spice*) \
		tech/sizing.toml src/ug130/netlist.py src/ug130/signoff.py src/ug130/tools.py src/ug130/pex.py src/ug130/kitxor.py tech/ug130_relaxed.drc
	@mkdir -p build/signoff
	$(PY) -m ug130.signoff $* || { rm -f $@; exit 1; }

signoff: reports/signoff.csv
reports/signoff.csv reports/signoff.md: $(SIGNOFF) | $(VENV)
	$(PY) -m ug130.signoff --table $(CELLS)

lib: lib/$(LIB).lef lib/$(LIB)_tech.lef
lib/$(LIB).lef: $(GDS) src/ug130/lefgen.py | $(VENV)
	$(PY) -m ug130.lefgen $@ $(GDS)
area: reports/area.md
reports/area.md: lib/$(LIB).lef src/ug130/area.py $(wildcard cells/spice/*) tech/sizing.toml | $(VENV)
	$(PY) -m ug130.area lib/$(LIB).lef $@

lib/$(LIB)_tech.lef: tech/template.toml src/ug130/lefgen.py | $(VENV)
	$(PY) -m ug130.lefgen --tech $@

TEST_DEPS :=
-include mk/*.mk

block: $(addprefix block-,$(BLOCKS))

# -rs: a skip would be listed (there is none: a missing kit or tool fails, tests/needs.py).
test: signoff $(VENV) $(TEST_DEPS)
	$(PY) -m pytest -q -rs tests

clean:
	rm -rf build/gds build/signoff build/ext
