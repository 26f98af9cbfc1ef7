# Blocks placed and routed by OpenROAD-flow-scripts on a run-time copy of sky130hs (issue 7).
# Included by the top Makefile (PY, VENV, LIB, CELLS, TEST_DEPS).
#   make block              every block in BLOCKS
#   make block-NAME         one block: ORFS place and route of flow/NAME/, then flow/block_signoff.py
#                           (placed cells, Magic drc(full), the kit's KLayout deck, netgen LVS) on
#                           the merged final GDS -> build/block/NAME/signoff.{md,json}
#   make block-NAME-clean   drop its ORFS results (ORFS is incremental on its own files)
# Each block is one call of the BLOCK_RULES macro below.  Nothing is written under $(FLOW_HOME)
# or committed: the platform copy, ORFS work and sign-off output live in build/orfs, build/block.
BLOCKS := allcells adder8
# NUM_CORES given to ORFS (OpenROAD's thread count).  The layout does not depend on it: runs from
# clean at 1, 2 and 4 gave the same .odb at every stage (flow/README.md, "Pinned runs").  It stays
# 2, CI's size, so that a run here takes CI's time; OR_SEED is set in flow/platform/ug130.mk.
BLOCK_CORES ?= 2
# The Liberty every block reads.  For development only it may be pointed at a placeholder under
# build/ (UG130_LIBERTY=..., UG130_LEF=...); the default, and what `make block` in CI reads, is the committed one.
UG130_LIBERTY ?= $(CURDIR)/lib/$(LIB)__tt_025C_1v80.lib
UG130_LEF ?= $(CURDIR)/lib/$(LIB).lef
ORFS_WORK := $(CURDIR)/build/orfs
UG_PLAT := $(ORFS_WORK)/platform/sky130hs
HS_PLAT := $(FLOW_HOME)/platforms/sky130hs
UG_PLAT_SRC := $(wildcard flow/platform/*) mk/block.mk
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

# Rendered cell schematics (cells/spice/<cell>.spice[.in] with tech/sizing.toml) for block LVS.
build/block/spice/%.spice: $$(wildcard cells/spice/%.spice*) tech/sizing.toml src/ug130/netlist.py | $(VENV)
	@mkdir -p $(@D)
	$(PY) -m ug130.netlist $* $@

# ORFS with the environment of this make removed (its MAKEFLAGS would leak our variables).
ORFS = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	WORK_HOME=$(ORFS_WORK) PLATFORM_DIR=$(UG_PLAT) UG130_ROOT=$(CURDIR) NUM_CORES=$(BLOCK_CORES) \
	UG130_LIBERTY=$(UG130_LIBERTY) UG130_LEF=$(UG130_LEF)

# Physical cells the flow places itself (platform/ug130.mk: TAP_CELL_NAME, FILL_CELLS).
FLOW_CELLS := $(LIB)__tap_1 $(LIB)__fill_1 $(LIB)__fill_2 $(LIB)__fill_4 $(LIB)__fill_8

# BLOCK_RULES(name): the cells a block uses are every cell its netlist instantiates plus the
# flow's tap and fill cells (allcells: every cell of the library, which the sign-off then
# requires to be placed).  Their GDS are merged (ADDITIONAL_GDS) and their schematics read by LVS.
define BLOCK_RULES
$(1)_CELLS := $$(if $$(filter allcells,$(1)),$$(CELLS),$$(sort $$(shell grep -o '\b$(LIB)__[a-z0-9_]*' flow/$(1)/$(1).v) $$(FLOW_CELLS)))
$(1)_RESULTS := $$(ORFS_WORK)/results/sky130hs/$(1)/base
.PHONY: block-$(1) block-$(1)-route block-$(1)-signoff block-$(1)-clean
block-$(1)-route: $$(UG_PLAT)/.stamp $$(patsubst %,build/gds/%.gds,$$($(1)_CELLS))
	$$(call REQUIRE_LIB,$$(UG130_LEF) $$(UG130_LIBERTY))
	@missing=$$$$(for c in $$(filter-out $$(FLOW_CELLS) $$(LIB)__decap_%,$$($(1)_CELLS)); do \
	   grep -q "cell (\"$$$$c\")" $$(UG130_LIBERTY) || echo $$$$c; done); \
	 test -z "$$$$missing" || { echo "block.mk: $$(UG130_LIBERTY): no Liberty for" $$$$missing >&2; exit 1; }
	$$(ORFS) DESIGN_CONFIG=$$(CURDIR)/flow/$(1)/config.mk \
	   UG130_BLOCK_GDS="$$(patsubst %,$$(CURDIR)/build/gds/%.gds,$$($(1)_CELLS))"
block-$(1)-signoff: $$(patsubst %,build/block/spice/%.spice,$$($(1)_CELLS)) | $$(VENV)
	$$(PY) flow/block_signoff.py --design $(1) --results $$($(1)_RESULTS) \
	   --cells $$(LIB) --lef $$(UG130_LEF) --spice $$(patsubst %,build/block/spice/%.spice,$$($(1)_CELLS)) \
	   --out build/block/$(1)
block-$(1): block-$(1)-route
	$$(MAKE) block-$(1)-signoff
block-$(1)-clean:
	rm -rf $$(ORFS_WORK)/results/sky130hs/$(1) $$(ORFS_WORK)/objects/sky130hs/$(1) \
	   $$(ORFS_WORK)/logs/sky130hs/$(1) $$(ORFS_WORK)/reports/sky130hs/$(1) build/block/$(1)
endef
$(foreach b,$(BLOCKS),$(eval $(call BLOCK_RULES,$(b))))

.PHONY: block-platform
block-platform: $(UG_PLAT)/.stamp

# make test: both blocks routed and signed off (tests/test_block.py reads the results).
TEST_DEPS += block

# The table of every block after its sign-off: build/block/block.md.  `make block` (and so
# `make test`) never writes reports/block.md: tests/test_block.py compares the committed one with
# this run's results.  A change that moves a block's figures takes them in with `make block-report`.
block: $(addprefix block-,$(BLOCKS))
	python3 flow/block_report.py build/block/block.md $(BLOCKS)
.PHONY: block-report
block-report: block
	cp build/block/block.md reports/block.md
