# lclayout 0.0.18 (LibreCell, PyPI; the version our driver and its klayout-0.30 fix were proved on)
# in its own venv, so the main venv stays untouched.
# Included by the top Makefile.  The test target needs this venv (tests/test_lclayout.py):
# the top Makefile's `test: ... $(TEST_DEPS)` picks it up.
LCV := build/lclayout-venv/.stamp
LC_CELLS := ug130_cml__lc_inv_1 ug130_cml__lc_nand2_1
LC_NETLIST := tests/cases/lclayout/cells.sp
LC_SRC := tech/lclayout_tech.py tech/template.toml src/ug130/lclayout_run.py $(LC_NETLIST)
TEST_DEPS += $(LCV)

$(LCV): constraints-lclayout.txt
	@mkdir -p build
	test -x build/lclayout-venv/bin/python || $(PYTHON) -m venv build/lclayout-venv
	build/lclayout-venv/bin/pip install -q --disable-pip-version-check -c constraints-lclayout.txt lclayout==0.0.18
	touch $@

# One GDS + LEF per cell under build/lclayout/.
build/lclayout/%.gds: $(LC_SRC) $(LCV) $(VENV)
	$(PY) -m ug130.lclayout_run $(LC_NETLIST) $* build/lclayout

.PHONY: lclayout test-lclayout
lclayout: $(patsubst %,build/lclayout/%.gds,$(LC_CELLS))

test-lclayout: $(LCV) $(VENV)
	$(PY) -m pytest -q tests/test_lclayout.py

