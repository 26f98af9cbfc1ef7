# Mixed cells (bias mirror, CMOS<->FSCL converters, CVSL, DSLL): schematic-level DC check.
# Included by the top Makefile (PY, VENV).
#   make cells-dc-mixed   ngspice DC check of every mixed cell at tt and ss -> reports/cells_dc_mixed.md
MIXED_DC_SRC := sim/cells/mixed_dc.py tech/sizing.toml src/ug130/netlist.py \
	$(wildcard cells/spice/ug130_cml__fscl_buf_1.spice.in cells/spice/ug130_cml__cmos_inv_1.spice) \
	$(wildcard $(patsubst %,cells/spice/ug130_cml__%.spice*,fscl_bias_1 fscl_in_1 fscl_out_1 cvsl_inv_1 cvsl_xor2_1 dsll_inv_1))

.PHONY: cells-dc-mixed
cells-dc-mixed: reports/cells_dc_mixed.md
reports/cells_dc_mixed.md: $(MIXED_DC_SRC) $(VENV)
	$(PY) sim/cells/mixed_dc.py --report $@.tmp && mv $@.tmp $@ || { rm -f $@.tmp; exit 1; }
