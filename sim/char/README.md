# Liberty characterisation (issue 5)

`make lib-liberty` (mk/liberty.mk) characterises every cell with `liberty = true` in
sim/extract/cells.toml on its Magic R+C extracted netlist with our own ngspice characteriser
(`char.py`; lctime was not used) and writes lib/ug130_cml__tt_025C_1v80.lib and
lib/ug130_cml__ss_025C_1v80.lib (ss models, 1.8 V, 25 C: the library is
specified at 1.8 V; see reports/electrical.md). One ngspice process per cell and
corner holds all 49 table points (7 slews x 7 loads, the indices of sky130_fd_sc_hd), `CHAR_JOBS`
(2) at a time, each single-threaded.

- Tables: cell_rise/fall (50 %-50 %), rise/fall_transition (20-80 %), internal_power
  (supply energy minus C_load*VDD^2 for a rising output, pJ), input capacitance (charge from
  the input source over an edge at slew 0.0531 ns, load 0.00357 pF), leakage per input state (nW;
  below 1 fW written as 0). Functions, arcs and unateness come from the Verilog model via Icarus.
- Ties: constant cells (`function : "1"` / `"0"`), pins and leakage, no arcs.
- Decap, fill, tap: physical-only, left out of the Liberty files (OpenROAD takes them from the LEF).
- `libcheck.py compare A B`: every non-numeric token equal, numbers within 1 % relative (1e-6
  absolute). ngspice was bit-stable on one host across runs and thread counts; the tolerance is
  only for other hosts/builds (we saw 0.02 % between OpenMP and single-threaded runs).
- `libcheck.py resim CORNER LIB`: each cell's first arc re-simulated on the extracted netlist at
  slew 0.2 ns, load 0.015 pF (off the grid, so the table is interpolated bilinearly) must be within
  10 % of the table, both cell_rise and cell_fall.
- `compare.py` (`make cells-compare`) writes reports/cells.md beside sky130_fd_sc_hd/hs.
