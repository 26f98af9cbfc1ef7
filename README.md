# ulna-gauge

Two things for a mixed-signal group on SKY130 (sky130A, the only process used):

1. **A Python QA kit** (`src/ulna_gauge/`, command `ulna-gauge check --gds … --lef … --out …`) that
   checks a standard-cell library mechanically — abutment, pin access, grids, wells and taps,
   LEF versus layout, single contacts, relaxed rules — and writes a per-cell yield report.
2. **`ug130_cml`, a library that proves it**: folded source-coupled logic (FSCL), CVSL and DSLL
   cells from the 1994 thesis (`../shared/references/`), re-sized for SKY130 and drawn by us on a
   3.33 um / 0.48 um-site template, plus plain CMOS support cells.

## Set-up (fresh machine)

```sh
make          # venv under build/, builds every cell from source, signs it off, writes LEF
make test     # the same build, then the tests (what CI runs: .ci/run)
```

Both create `build/venv` with `python3 -m venv` (Python >= 3.11) and install what `pyproject.toml`
names at the versions CI ran with: `constraints.txt` pins every package of the venv, transitive ones
included (`constraints-lclayout.txt` the same for `build/lclayout-venv`); `tests/test_install.py`
compares both with the venvs. The
sign-off uses the tools already on the machine: `magic`, `netgen`, `klayout`, `ngspice`, with the
kit at `$PDK_ROOT` (`sky130A`) and OpenROAD-flow-scripts at `$FLOW_HOME` (read in place, never
copied into the repo). Every ngspice deck reads the kit's models through a run-time file
`build/models/sky130A__<corner>.lib`: the one `.lib <corner>` section of the kit's
`combined/sky130.lib.spice` with its includes made absolute (`ug130.tools.model_lib`; same
numbers, tests/test_tools.py), because ngspice spends ~7 s per process reading all 19 sections.

Every ngspice process starts in one place (`ug130.tools.ngspice_popen`) with a `.spiceinit` that
adds `set num_threads=1` to the kit's spinit: ngspice-45 otherwise runs two threads per process
whatever `OMP_NUM_THREADS` says. Pools take their size from the CPUs this run may use
(`os.sched_getaffinity`, `nproc`: `taskset -c 0,1` gives 2, whatever the host has): `SIM_JOBS`
(extracted-cell simulation), `CHAR_JOBS` (characterisation; `make` gives each of the two corner
targets half the CPUs), `QA_JOBS`, and `.ci/run`'s `make -j`. The blocks are routed with
`BLOCK_CORES=2` and `OR_SEED=1` whatever the host, so that they give the same figures everywhere
(`flow/README.md`).

`make test` on a clean clone takes 20 min 18 s on 2 cores (`../shared/tools/ci-local`: `taskset -c 0,1`,
empty `HOME`, `bash .ci/run`; 269 tests, pytest 2 min 25 s; 2026-12-17, on b78b7a3; 22 min 33 s on
faaa71b, 16 min 22 s on 3325140, 15 min 18 s on 09d67fe), against 44 min 32 s
before this change (d898b4b): ngspice now runs one thread per process and the pools no larger than
the cores, where before each process ran two threads and the pools oversubscribed the 2 cores.

**Honest gates.** Targets not met yet are rows of `reports/unmet.md` (figure, target, measured,
the make target that measures it); `.ci/run` prints it at its end whatever `make test` gave, and
keeps `make test`'s exit code. No test skips: a test that needs the kit, a platform, a tool or a
file that `make` builds fails with one line naming it (`tests/needs.py`; `make test` runs pytest
with `-rs`). The make targets do the same (one `error:` line naming the missing tool or file;
`tests/test_entry_errors.py`). Every Magic run checks that the loaded tech is `sky130A` (Magic
started with a missing or foreign rc file loads its "minimum" tech and finds no DRC error in
anything); `tests/test_tools.py` runs it so and must see the failure. `.ci/run` installs the
Debian package it uses (`make`, with `apt-get`), checks for the tools it takes from the machine
(magic, netgen, klayout, ngspice, openroad, sta, iverilog, vvp), `$PDK_ROOT/sky130A` and
`$FLOW_HOME/platforms/sky130hs`, one line for each that is missing.

## The QA kit

```sh
build/venv/bin/ulna-gauge check --gds LIB.gds --lef LIB.lef [--lib LIB.lib] [--verilog DIR] \
    [--tech tech/template.toml | TECH.lef] --out DIR [--json FILE]
```

Checks, one module each in `src/ulna_gauge/checks/`: `grid` (5 nm vertices, site grid, pins on
the pin grid, bias straps on their rows), `lef_vs_layout`, `contacts` (a single cut where a second
fits), `pin_access`, `abutment` (the cell with itself left, right, mirrored and in flipped rows; every
neighbour edge profile of the library left/right; other cells in the flipped rows above and below at
every site offset, neighbour set stated in `checks/flipped.py`), `wells` (well/implant continuity of
the cell and of each neighbour pair, tap reach), `relaxed`, `function` (switch-level evaluation of the layout's transistor
graph against the Liberty or Verilog function; static CMOS, current steering, mirror-loaded
pairs). Findings are records (cell, check, rule, layer, location, severity, message); the report
gives a per-cell yield with its model stated. Exit 0: no hard finding; 1: hard findings; 2: bad
input or tool failure (one line naming the file). Reports on our library and on the kit's hd and
hs libraries are in `reports/qa/`; `make qa-bench` times it against Magic.

## Where things are

| path | what |
|---|---|
| `tech/template.toml` | the template: every number (height, site, rails, wells, implants, npc band, pin grid, bias rows, tap distance, relaxed rules, kit rules the generators design to), each with its reason |
| `tech/ug130_relaxed.drc` | our KLayout deck for the relaxed rules (values passed from `template.toml`) |
| `cells/spice/` | hand-written schematic netlists, the LVS reference (never derived from layout) |
| `cells/verilog/` | behavioural Verilog models |
| `cells/layout/` | layout generator input, one module per family |
| `src/ug130/` | the library builder: template loader, gdstk layout pieces, tool wrappers (Magic, KLayout, netgen), sign-off, LEF writer, kit XOR |
| `src/ulna_gauge/` | the QA kit |
| `lib/` | committed LEF (`ug130_cml.lef`, `ug130_cml_tech.lef` with SITE `ug130_cml_site`); `make lib` regenerates them, the tests compare |
| `reports/signoff.md`, `reports/signoff.csv` | per-cell sign-off counts, regenerated by `make signoff` |
| `build/` | everything generated (GDS in `build/gds/<cell>.gds`, sign-off work in `build/signoff/<cell>/`, parasitic extraction in `build/ext/<cell>/`); ignored by git |

## Parasitic extraction

Every extracted simulation (`make sim`, the Liberty, `make cells-compare`, `make measure`) reads the
netlist of `ug130.tools.magic_extract(gds, top, dir, mode="rc")`. One Magic run flattens the cell,
extracts it once and writes two netlists: the C-only one (`ext2spice cthresh 0`, hierarchy off:
every capacitor once) and the one `ext2spice extresist on` writes after `extresist all` (the
subnodes of each split net). `src/ug130/pex.py` keeps the devices of the second, takes the
resistors from `extresist`'s own `.res.ext` (ext2spice leaves out the resistors of nodes it knows
by another name: in a flattened block that cut VGND into floating islands), refuses a net that
does not come out as one piece of resistors, and spreads every C-only capacitor over the subnodes
of the one of its two nets that has fewer, in proportion to the capacitance `extresist` gave each
subnode, each piece to the nearest subnode of the other net (a signal's coupling to a supply grid
lands where the signal runs). Devices, resistors and capacitors are written in a sorted order
(Magic's own order, and the last digits of some of its sums, change from run to run; one layout
now gives one netlist, tests/test_pex.py). Magic writes a flattened block's instance pins as labels
`<instance>.<pin>` of their nets (`equiv` lines of the .ext); `make measure` finds the carry chain
through them. Each net's total and
each pair's coupling are then the C-only values; the merge refuses to write a netlist whose total
for any net is more than 2 % off. Magic's own recipes all count coupling twice here (Magic 8.3.629:
`extresist` moves each coupling capacitor to the substrate of both nets and `ext2spice` keeps the
coupling capacitor as well): the project's earlier recipe (`ext2sim`, `extresist all`, `ext2spice
lvs`), the same with `hierarchy off`, and the maintainer's full R-C recipe (flat cell, `extract do
resistance`) all give the 100 um met1 pair 27.18 fF per net against 15.90 fF C-only and 15.90 fF by
hand, and fscl_buf_1's X 3.24 / 3.24 / 3.32 fF against 1.86 fF (`reports/pex.md`).

What it moved, on fscl_buf_1 (output wiring X / X_N 3.24 / 6.03 -> 1.86 / 3.32 fF): its
fan-out-of-one delay A -> X, the extracted cell driven by and driving a cell like itself
(`make pex-fo1`: the deck of `tests/cases/fo1_deck.py`, written apart from `sim/`; 1.8 V, 25 C),
rise / fall 0.4520 / 0.4448 -> 0.3919 / 0.3864 ns at tt and 0.4795 / 0.4724 -> 0.4160 / 0.4105 ns
at ss (the recipe used until issue 13 -> ours); the same read from the Liberty (`python
sim/char/libcheck.py fo1 LIB ug130_cml__fscl_buf_1 A X`) 0.4614 / 0.4495 (7dc03fc's Liberty) ->
0.3971 / 0.3882 ns at tt. `tests/test_fo1.py` holds the committed Liberty's FO1 to the direct deck
within 5 % per edge at tt and ss (the tt Liberty of the old extraction fails it, 16 % and 18 % slow).

## Make targets

| target | does |
|---|---|
| `make cells` | `build/gds/<cell>.gds` for every cell (`python -m ug130.build CELL OUT`) |
| `make signoff` | per cell (file target `build/signoff/<cell>.csv`): Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid on) between two tap cells; both again on an abutment array (cell, cell, mirrored cell between taps, and a second row flipped about the shared VPWR rail); our relaxed deck on the array; Magic extraction + netgen LVS against `cells/spice/` (fails on "do not match" and on property errors); Magic R+C extraction; KLayout XOR of diff/poly/li1/met1 against every same-size cell of `sky130_fd_sc_hd` and `sky130_fd_sc_hs` in four orientations. Then `reports/signoff.{md,csv}`. |
| `make lib` | LEF from the layout into `lib/` |
| `make area` | `reports/area.md`: area and device count beside the kit's hd/hs cells and the thesis's Table 2.1 |
| `make sizing` | FSCL/CVSL/DSLL sizing by the thesis's method in ngspice: `tech/sizing.toml`, `reports/sizing.md` |
| `make cells-dc-logic`, `cells-dc-arith`, `cells-dc-mixed` | schematic-level DC check of every input vector of each differential cell (driven and loaded by real cells, biased by the bias cell): `reports/cells_dc_*.md` |
| `make qa` | the QA kit on our library (`reports/qa/ug130_cml.md`, must have no hard finding), on sky130_fd_sc_hd and on sky130_fd_sc_hs (`reports/qa/`) |
| `make lclayout` | the two lclayout proof cells under `build/lclayout/` |
| `make pex` | `reports/pex.md`: the parasitic test structures (tests/cases/pex_structures.py: li1 and met1 wires alone, a met1 pair at minimum spacing, a met1/li1 crossing) and three cells through the project's R+C extraction, the C-only extraction, a hand computation from the kit's Magic tech file and the recipes tried; total capacitance per net (tests/test_pex.py regenerates and compares it) |
| `make pex-fo1` | fscl_buf_1's fan-out-of-one delay from the deck of `tests/cases/fo1_deck.py` (written apart from `sim/`), at tt and ss, on the project's R+C extraction and on the recipe used until issue 13; printed, not a report (tests/test_fo1.py compares the first with the Liberty) |
| `make sim` | Magic R+C extraction of every cell and ngspice on the extracted netlists at tt (1.8 V, 25 C) and ss (ss models, 1.8 V, 25 C): every input vector against the Verilog model run by Icarus, stated swings, DC tests for cells without logic: `reports/electrical.{csv,md}` (part of `make test`) |
| `make lib-liberty` | NLDM Liberty at tt and ss for every row cell with logic or bias (CMOS 7x7; FSCL/CVSL pairs 3 slews x 3 loads, DSLL 5 x 3, latch setup/hold at its closing edge, bias-pin capacitance, thresholds at the crossing of X and X_N; bias mirror and VREF: pins and static power) by our own ngspice characteriser (`sim/char/`, README there) into `lib/`; the tests regenerate and compare, re-simulate one arc per cell and link every cell in OpenSTA |
| `make lib-audit` | reads the committed Liberty (`sim/char/libcheck.py audit`): outputs whose transition tables pass their max_transition, internal power tables with negative values; two rows of `reports/unmet.md`; `python sim/char/libcheck.py fo1 LIB CELL PIN OUT` reads a cell's fan-out-of-one delay from a Liberty file (load: its own PIN capacitance; slew: its own output transition at that load) |
| `make cells-compare` | `reports/cells.md`: each function that the kit also has (inv, buf, and2, or2, xor2, mux2, latch, full-adder carry and sum), our cells beside `sky130_fd_sc_hd` and `sky130_fd_sc_hs` at one slew and load (tt, 1.0 ns, 10 fF): every cell Magic R+C extracted from its GDS (hs from the sky130hs platform's GDS) and simulated, one ngspice deck per function holding our, hd and hs cells; delay, energy per transition, static power, area, and each cell's own Liberty delay beside it (sim/char/compare.py; 2 min 25 s with `CHAR_JOBS=3` on a loaded 8-core host, not in `make test`) |
| `make block` | `allcells` (every library cell, taps and fill included; one fscl_bias_1 and one dsll_vref_1 feeding the bias nets) and `adder8` (the thesis's 8-bit FSCL carry-ripple adder) placed and routed by OpenROAD-flow-scripts on a run-time copy of `sky130hs` (`build/orfs/`), then Magic `drc(full)`, the kit's KLayout deck and netgen LVS on each merged GDS; writes `build/block/block.md`, which a test compares cell by cell with the committed `reports/block.md` (`make block-report` copies it there when a change moves the figures; `flow/README.md`, "Pinned runs"). Part of `make test` |
| `make measure` | `adder8` and an 8 x `sky130_fd_sc_hd__fa_1` ripple chain (ORFS on sky130hd) Magic-extracted with R and C and simulated in ngspice at tt: carry delay per bit, supply spike, static current, energy per addition → `reports/adder8.md` (about 15 min on 8 cores; not in `make test`) |
| `make test` | sign-off of every cell, extraction simulation at tt and ss, Liberty regeneration, both blocks (`make block`), then pytest with `-rs` (which compares LEF and Liberty with `lib/`, re-simulates one arc per cell, reads the block sign-off and compares `reports/block.md` with the rebuild) |

One cell alone: `make build/signoff/ug130_cml__cmos_inv_1.csv`.

## Which cells come from which generator

| cells | layout from |
|---|---|
| `cmos_inv_1/2`, `cmos_buf_1/2`, `cmos_tiehi_1`, `cmos_tielo_1`, `decap_6/12`, `fill_1/2/4/8`, `tap_1` | our gdstk generator: pieces in `src/ug130/layout.py`, inputs in `cells/layout/support.py` |
| `fscl_buf_1` | the `Diff` builder (`src/ug130/diff.py`) on the same pieces (`strip`, `polycon`, `mcon`, `via`, `bias_strap`), inputs in `cells/layout/fscl.py` |
| `fscl_and2_1`, `fscl_or2_1` | `Diff` subclass in `cells/layout/fscl_logic.py` |
| `fscl_mux2_1`, `fscl_latch_1` | the same subclass (`_two_level`), one pair finger a side |
| `fscl_xor2_1`, `fscl_facarry_1`, `fscl_fasum_1` | `Diff` subclasses in `cells/layout/fscl_arith.py` |
| `fscl_bias_1`, `fscl_in_1`, `fscl_out_1`, `cvsl_inv_1`, `cvsl_xor2_1`, `dsll_inv_1`, `dsll_vref_1` | `Diff` subclass in `cells/layout/mixed.py` |

Sizes always come from `tech/sizing.toml`. A cell whose schematic is written and DC-checked but
whose layout is not drawn yet keeps the schematic in `sim/cells/pending/` (out of the library's
cell list); none is pending now.

Known limits: DSLL at 1.8 V does not give the thesis's half swing (VREF = VDD/2 + VTN with body
effect is about VDD; `reports/sizing.md`, `reports/cells_dc_mixed.md`). The VREF generator is the
library cell `dsll_vref_1` (its lower divider PMOS has its body on VPB, the template's one nwell,
which raises VREF by about 55 mV over the bench circuit), and the DSLL electrical benches take VREF
from one extracted `dsll_vref_1` (its test: VREF 1.754 V tt, 1.773 V ss, `reports/electrical.md`); CVSL and DSLL cells carry no VBN/VBP straps, so they break the straps of
an FSCL row. The DSLL pull-downs and clamps are at the widest NMOS finger (0.74 um): with 0.56 /
0.42 um the extracted `dsll_inv_1` held half swing about 4 ns at ss before its cross-coupled PMOS
load gave way, and its ss delay fell with load (found once the extraction stopped counting
coupling twice, issue 13; `sim/sizing/size.py` DSLL_FIXED).

lclayout (PyPI 0.0.18) runs with our technology file `tech/lclayout_tech.py` (every number read
from `tech/template.toml`, relaxed spacings beside the kit rules, `multi_via = 2` asked for) through
`python -m ug130.lclayout_run NETLIST CELL OUTDIR`, in its own venv `build/lclayout-venv`
(`make lclayout`). On a CMOS inverter and NAND2 its output is clean in our relaxed deck and matches
in netgen LVS (`tests/test_lclayout.py`), but it cannot give a library cell here: it draws no
template wells, implants or taps, only symmetric enclosures (li.5, licon.8a fail in the kit
decks), ignores `multi_via` (single contacts), routes no met2 (no bias pins), has one gate length
per technology file (no long-L mirrors or loads), and its klayout 0.30 notch-filler crash is
worked around at run time in the driver. So no library cell comes from lclayout yet; every cell
above comes from the gdstk generator.

## Schematics

`cells/spice/<cell>.spice` are hand-written netlists. Cells whose sizes come from the sizing
(`make sizing` → `tech/sizing.toml`) are written as `cells/spice/<cell>.spice.in` with
`{section.key}` fields, rendered by `python -m ug130.netlist CELL OUT` into `build/spice/` before
LVS; the topology is still written by hand and never derived from layout.

## Packages

| package (customer's list) | used | source |
|---|---|---|
| klayout (klayout.db) | layout reading, XOR, LEF writer, QA kit | PyPI |
| gdstk | cell generators, sign-off contexts | PyPI |
| networkx | QA kit connectivity | PyPI |
| liberty-parser | QA kit Liberty reading | PyPI |
| pytest | tests | PyPI |
| lclayout | technology file and driver proved on two CMOS cells; no library cell yet (see above) | PyPI, separate venv `build/lclayout-venv` |
| lctime | not served: PyPI on this machine has no version of `lctime` (`pip install lctime`: "from versions: none", 2026-12-16). The nearest characteriser that is served, `charlib` 1.0.0, imports PySpice and documents a PySpice fork installed from GitHub, not from a registry, so it was not used either. Every Liberty view comes from our own ngspice characteriser (`sim/char/`), which also does what lctime could not: differential pairs driven through the extracted driver cells and bias mirror, reduced-swing thresholds, setup/hold of the FSCL latch | — |

## Template in short

Height 3.33 um (9 met1 tracks of 0.37), site `ug130_cml_site` 0.48 x 3.33. met1 rails 0.48 wide
and li1 rails 0.17 wide centred on the cell edges, one rail mcon per site. nwell from y = 1.85 to
3.52, 0.19 past each side; nsdm below 1.85 (down to -0.19), psdm above; one npc band 1.11–1.85
spanning the cell width for all poly contacts; li1 pins each contain a 0.17 landing centred on
x = 0.24 + 0.48 i, y = 0.185 + 0.37 j (the sky130hs li1 tracks); bias pins VBN, VBP (and the
DSLL VREF) are 0.28-wide met2 straps across differential cells at y = 1.2, 2.16 (2.64), never on
or touching the met1/li1 rails. Separate tap cells; Magic allows
15 um from any diffusion to a tap (LU.2/LU.3); rows place taps every 14 um. Reasons for each
number are beside it in `tech/template.toml`.
