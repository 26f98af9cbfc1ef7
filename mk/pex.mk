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

#   make pex-fo1   fscl_buf_1's fan-out-of-one delay from the deck of tests/cases/fo1_deck.py (written
#                  apart from sim/), at tt and ss, on the project's R+C extraction and on the recipe
#                  used until issue 13; printed (the figures of README "Parasitic extraction")
.PHONY: pex-fo1
pex-fo1: $(GDS) $(VENV)
	for c in tt ss; do \
	  $(PY) tests/cases/fo1_deck.py $$c && \
	  $(PY) tests/cases/fo1_deck.py $$c "extresist, ext2spice lvs" || exit 1; \
	done
