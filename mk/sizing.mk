# Sizing of the FSCL / CVSL / DSLL gates (issue 3). Included by the top Makefile.
# Regenerates tech/sizing.toml (computed) and reports/sizing.md from ngspice runs under build/sizing/.
SIZING_SRC := $(wildcard sim/sizing/*.py sim/sizing/*.sp.in)

.PHONY: sizing test-sizing
sizing: $(VENV) $(SIZING_SRC)
	$(PY) sim/sizing/size.py

test-sizing: $(VENV)
	$(PY) -m pytest -q tests/test_sizing.py
