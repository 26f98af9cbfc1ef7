# Blocks placed and routed by OpenROAD-flow-scripts on a run-time copy of sky130hs (issue 7).
# Included by the top Makefile (PY, VENV, LIB).
#   make block-cmos   allcells_cmos: ORFS place and route, then Magic drc(full), the kit's
#                     KLayout deck (feol, beol, offgrid) and netgen LVS on the merged final GDS.
# Nothing is written under $(FLOW_HOME) or committed: the platform copy, ORFS work and sign-off
# output live in build/orfs and build/block.
BLOCK_CORES ?= 2
ORFS_WORK := $(CURDIR)/build/orfs
UG_PLAT := $(ORFS_WORK)/platform/sky130hs
HS_PLAT := $(FLOW_HOME)/platforms/sky130hs
UG_PLAT_SRC := flow/platform/ug130.mk flow/platform/patch_tlef.py flow/platform/patch_lyt.py mk/block.mk
# lib/ files are NOT prerequisites (even order-only ones are remade when out of date, which
# rewrote lib/ug130_cml.lef once): `make lib` owns them; here they are only required to exist.
REQUIRE_LIB = @for f in $(1); do test -s $$f || { echo "block.mk: $$f: missing; run make lib" >&2; exit 1; }; done

# Run-time copy of the platform: small files copied, the big Liberty/GDS folders linked,
# the tech LEF patched (SITE, nwell/pwell), the KLayout tech's LEF/DEF reader options fixed
# (patch_lyt.py), our settings appended to config.mk.
$(UG_PLAT)/.stamp: $(UG_PLAT_SRC)
	$(call REQUIRE_LIB,lib/$(LIB)_tech.lef)
	@test -d $(HS_PLAT) || { echo "block.mk: $(HS_PLAT): sky130hs platform not found (FLOW_HOME?)" >&2; exit 1; }
	rm -rf $(UG_PLAT) && mkdir -p $(UG_PLAT)/lef
	cp $(HS_PLAT)/config.mk $(HS_PLAT)/*.tcl $(HS_PLAT)/*.v $(HS_PLAT)/fill.json \
	   $(HS_PLAT)/rcx_patterns.rules $(HS_PLAT)/sky130hs.lyt $(HS_PLAT)/sky130hs.lyp $(UG_PLAT)/
	cp $(HS_PLAT)/lef/sky130_fd_sc_hs_merged.lef $(UG_PLAT)/lef/
	ln -s $(HS_PLAT)/lib $(UG_PLAT)/lib
	ln -s $(HS_PLAT)/gds $(UG_PLAT)/gds
	python3 flow/platform/patch_tlef.py $(HS_PLAT)/lef/sky130_fd_sc_hs.tlef lib/$(LIB)_tech.lef \
	   $(UG_PLAT)/lef/sky130_fd_sc_hs.tlef
	python3 flow/platform/patch_lyt.py $(HS_PLAT)/sky130hs.lyt $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt \
	   $(UG_PLAT)/sky130hs.lyt
	printf '\n# ug130_cml (mk/block.mk)\ninclude $(CURDIR)/flow/platform/ug130.mk\n' >> $(UG_PLAT)/config.mk
	touch $@

.PHONY: block-platform block-cmos block-cmos-route block-cmos-signoff
block-platform: $(UG_PLAT)/.stamp

CMOS_BLOCK_CELLS := cmos_buf_1 cmos_buf_2 cmos_inv_1 cmos_inv_2 cmos_tiehi_1 cmos_tielo_1 \
	decap_6 decap_12 fill_1 fill_2 fill_4 fill_8 tap_1
CMOS_BLOCK_GDS := $(patsubst %,build/gds/$(LIB)__%.gds,$(CMOS_BLOCK_CELLS))

# ORFS with the environment of this make removed (its MAKEFLAGS would leak our variables).
ORFS = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	WORK_HOME=$(ORFS_WORK) PLATFORM_DIR=$(UG_PLAT) UG130_ROOT=$(CURDIR) NUM_CORES=$(BLOCK_CORES)

CMOS_RESULTS := $(ORFS_WORK)/results/sky130hs/allcells_cmos/base
block-cmos-route: $(UG_PLAT)/.stamp $(CMOS_BLOCK_GDS)
	$(call REQUIRE_LIB,lib/$(LIB).lef lib/$(LIB)__tt_025C_1v80.lib)
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/flow/allcells_cmos/config.mk

block-cmos-signoff: $(VENV)
	$(PY) flow/block_signoff.py --design allcells_cmos --results $(CMOS_RESULTS) \
	   --cells $(LIB) --spice $(patsubst %,cells/spice/$(LIB)__%.spice,$(CMOS_BLOCK_CELLS)) \
	   --out build/block/allcells_cmos

block-cmos: block-cmos-route
	$(MAKE) block-cmos-signoff

# ORFS steps are incremental on its own results; start a block afresh with this.
.PHONY: block-cmos-clean
block-cmos-clean:
	rm -rf $(ORFS_WORK)/results/sky130hs/allcells_cmos $(ORFS_WORK)/objects/sky130hs/allcells_cmos \
	   $(ORFS_WORK)/logs/sky130hs/allcells_cmos $(ORFS_WORK)/reports/sky130hs/allcells_cmos build/block/allcells_cmos
