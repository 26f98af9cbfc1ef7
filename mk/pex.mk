# Parasitic extraction that counts each capacitance once (issue 13). Included by the top Makefile.
#   make pex   the test structures (tests/cases/pex_structures.py) and three cells through the
#              project's R+C recipe (ug130.tools.magic_extract mode "rc"), the C-only extraction,
#              the hand computation and the recipes tried -> reports/pex.md (tests/test_pex.py
#              regenerates it and compares)
.PHONY: pex
pex: reports/pex.md
reports/pex.md: $(GDS) tests/cases/pex_structures.py \
		src/ug130/pex.py src/ug130/tools.py $(VENV)
	$(PY) tests/cases/pex_structures.py report $@
