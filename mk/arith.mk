# FSCL arithmetic cells (xor2, full-adder sum and carry halves): schematic-level DC check.
# Included by the top Makefile (PY, VENV).
ARITH_CELLS := ug130_cml__fscl_xor2_1 ug130_cml__fscl_fasum_1 ug130_cml__fscl_facarry_1

.PHONY: cells-dc-arith
cells-dc-arith: reports/cells_dc_arith.md
reports/cells_dc_arith.md: sim/cells/arith_dc.py tech/sizing.toml sim/sizing/fscl_tb.sp.in \
		cells/spice/ug130_cml__fscl_buf_1.spice.in $(wildcard $(patsubst %,cells/spice/%.spice.in,$(ARITH_CELLS)) $(patsubst %,sim/cells/pending/%.spice.in,$(ARITH_CELLS))) $(VENV)
	$(PY) sim/cells/arith_dc.py --corners tt,ss --report $@ $(ARITH_CELLS)
