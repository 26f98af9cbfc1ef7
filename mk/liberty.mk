# Liberty (NLDM) views of the row cells at tt and ss (issue 5). Included by the top Makefile.
#   make lib-liberty   characterise on the Magic R+C extracted netlists (sim/char/char.py, ngspice)
#                      and write lib/ug130_cml__tt_025C_1v80.lib and lib/ug130_cml__ss_025C_1v80.lib
# The characterisation lands in build/char/regen/ first; `make test` compares it with lib/.
# Corners (model, VDD, temperature) and the cells characterised are in sim/extract/cells.toml
# (`liberty = true`); the dual-rail cells' drivers, bias mirror and reference (fscl_in_1,
# fscl_buf_1, dsll_inv_1, fscl_bias_1, dsll_vref_1) have Liberty themselves, so their extracted
# netlists are among LIBERTY_EXTRACTED.
# Measured: `taskset -c 0,1 make -j2 CHAR_JOBS=2 build/char/regen/<both>.lib` (21 cells, both
# corners) took 10 min 5 s wall, 19 min 50 s CPU (3x2 dual-rail tables, DSLL 5x2; sim/char/README.md),
# before DSLL got one bench per instance (a small cell: not re-timed on 2 cores; on 8 free cores
# the whole regeneration then took 2 min 47 s wall, 13 min 41 s CPU).
# With the latch's setup/hold (a coarse round and up to 4 refining rounds per corner, each one
# ngspice deck) and the bias-pin capacitance (one ac deck per corner): 17 min 33 s wall, 32 min
# 31 s CPU on 2 cores, against 11 min 33 s / 22 min 23 s measured just before on the same host
# (both shared it with other ngspice jobs): about +6 min. On 8 cores (make -j8 CHAR_JOBS=6,
# host otherwise idle) the whole regeneration takes 4 min 19 s. The setup/hold rounds alone:
# 122 s per corner on one core (coarse round of 12 instances 69 s, then 31, 11, 10 s).
# The whole CI (.ci/run on a clean clone, taskset -c 0,1) with this: 50 min 54 s, pytest 11 min
# 28 s of it, while other jobs used the host's other cores (33 min before the setup/hold). A third
# table load (0.02 pF) took it to 58 min 0 s and was reverted (sim/char/README.md).
# With one-section model libraries (tools.model_lib) and per-cell electrical decks: the whole CI
# 48 min 35 s on 2 cores (taskset -c 0,1; make stage 36 min 30 s, of it the characterisation
# 19 min; pytest 12 min 10 s), 89 min CPU.
# With one thread per ngspice (`set num_threads=1`) and CHAR_JOBS = half the cores per corner: the
# whole CI 15 min 18 s on 2 cores (ci-local, 09d67fe), the ss characterisation about 5 min of it.
# CHAR_JOBS: ngspice processes at once per corner.  The two corner targets below run at the same
# time under `make -j`, so by default each gets half the CPUs this make may run on (nproc honours
# taskset: 2 cores give 1 + 1, 8 give 4 + 4), at least 1, and their sum fits the machine.
CHAR_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))
LIBERTY_NAMES := $(LIB)__tt_025C_1v80 $(LIB)__ss_025C_1v80
LIBERTY := $(patsubst %,lib/%.lib,$(LIBERTY_NAMES))
LIBERTY_REGEN := $(patsubst %,build/char/regen/%.lib,$(LIBERTY_NAMES))
# (ugsim.py prints one `error:` line and nothing on stdout if sim/extract/cells.toml is bad;
# NEED_LIBERTY_CELLS then stops the targets below with one line)
LIBERTY_CELLS := $(shell python3 sim/extract/ugsim.py liberty-cells)
NEED_LIBERTY_CELLS = @test -n "$(LIBERTY_CELLS)" || { echo "liberty.mk: no Liberty cells: \
	python3 sim/extract/ugsim.py liberty-cells failed (its error line is above)" >&2; exit 1; }
CHAR_SRC := sim/char/char.py sim/extract/ugsim.py sim/extract/electrical.py sim/extract/cells.toml \
	tech/sizing.toml $(patsubst %,cells/verilog/%.v,$(LIBERTY_CELLS))
LIBERTY_EXTRACTED := $(patsubst %,build/extract/%.done,$(LIBERTY_CELLS))

.PHONY: lib-liberty
lib-liberty: $(LIBERTY_REGEN)
	cp $(LIBERTY_REGEN) lib/

build/char/regen/$(LIB)__tt_025C_1v80.lib: $(LIBERTY_EXTRACTED) $(CHAR_SRC) $(VENV)
	$(NEED_LIBERTY_CELLS)
	@mkdir -p $(@D)
	CHAR_JOBS=$(CHAR_JOBS) $(PY) sim/char/char.py tt $@.tmp && mv $@.tmp $@

build/char/regen/$(LIB)__ss_025C_1v80.lib: $(LIBERTY_EXTRACTED) $(CHAR_SRC) $(VENV)
	$(NEED_LIBERTY_CELLS)
	@mkdir -p $(@D)
	CHAR_JOBS=$(CHAR_JOBS) $(PY) sim/char/char.py ss $@.tmp && mv $@.tmp $@

TEST_DEPS += $(LIBERTY_REGEN)

# Two rows of reports/unmet.md read off the committed Liberty: output transitions beyond the pin's
# max_transition, and internal power tables holding negative values (sim/char/libcheck.py audit).
.PHONY: lib-audit
lib-audit: $(VENV)
	$(PY) sim/char/libcheck.py audit $(LIBERTY)

# reports/cells.md: our cells beside sky130_fd_sc_hd and sky130_fd_sc_hs, every one Magic R+C
# extracted from its GDS (hs from $FLOW_HOME/platforms/sky130hs/gds) and simulated, one ngspice
# deck per function, CHAR_JOBS decks at a time; each row's own Liberty delay beside it.
.PHONY: cells-compare
cells-compare: reports/cells.md
reports/cells.md: $(LIBERTY_EXTRACTED) lib/$(LIB)__tt_025C_1v80.lib sim/char/compare.py sim/char/char.py \
		sim/char/libcheck.py $(VENV)
	$(NEED_LIBERTY_CELLS)
	$(PY) sim/char/compare.py $@
