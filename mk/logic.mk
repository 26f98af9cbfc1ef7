# Series-gated FSCL logic cells (and2, or2, mux2, latch): schematic-level DC check at tt.
# Included by the top Makefile.  Writes reports/cells_dc_logic.md; fails if any vector fails.
LOGIC_CELLS := $(patsubst %,ug130_cml__fscl_%_1,and2 or2 mux2 latch)

.PHONY: cells-dc-logic
cells-dc-logic: $(VENV) sim/cells/logic_dc.py tech/sizing.toml sim/sizing/fscl_tb.sp.in \
		$(wildcard $(patsubst %,cells/spice/%.spice.in,$(LOGIC_CELLS) ug130_cml__fscl_buf_1) $(patsubst %,sim/cells/pending/%.spice.in,$(LOGIC_CELLS)))
	$(PY) sim/cells/logic_dc.py --report reports/cells_dc_logic.md $(LOGIC_CELLS)
