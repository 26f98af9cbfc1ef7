# Benchmark: ulna-gauge on sky130_fd_sc_hd beside Magic drc(full)

Made by `make qa-bench` (`python -m ulna_gauge.bench --jobs 2 --magic-sample 40`) on vm: 8 CPUs of which 2 allowed to this run (CPU affinity), x86_64, Python 3.11.7.
Not a timed test: numbers vary with the host and its load.

## The kit (437 cells, -j 2, every check)

| measure | seconds |
|---|---|
| whole run, wall (process start to exit, all 437 cells) | **49.1** |
| wall per cell | 0.112 |
| of which: parsing the Liberty file (liberty-parser, measured alone) | 6.0 |
| per-cell check time (worker), median | 0.155 |
| per-cell check time, mean / max | 0.176 / 0.566 |
| per-cell check time, sum over cells (CPU in workers) | 76.8 |

Slowest cells: `sdfrbp_1` 0.57 s, `sdfstp_4` 0.53 s, `dfstp_2` 0.51 s, `sdfsbp_1` 0.48 s, `dfrtp_2` 0.47 s.
Run summary: sky130_fd_sc_hd: 437 cells, 273 without hard findings; findings hard 350, relaxed 0, info 223; median cell yield 0.9990; 47.4 s

Target of issue 6: the whole hd library in under 2 minutes on 2 cores: **met** (49.1 s).

## Magic drc(full), sample of 40 cells (every 10th of the sorted list)

One Magic process (`magic -dnull -noconsole -rcfile sky130A.magicrc`), `gds read` of the library once,
`drc euclidean on; drc style drc(full)` once, then per cell `load; select top cell; drc check; drc catchup`,
timed in Tcl (`::tcl::clock::milliseconds`) and the boxes counted with `drc listall why`.

| measure | seconds |
|---|---|
| `gds read` of sky130_fd_sc_hd.gds | 1.7 |
| `drc euclidean on; drc style drc(full)` (once) | 0.3 |
| first `drc check` of the session (`a2111o_1`, includes one-time rule preparation) | 3.04 |
| drc(full) per cell, mean of the other 39 | 0.008 |
| drc(full) per cell, median / max of the other 39 | 0.007 / 0.017 |
| Magic process wall for the sample | 5.6 |
| **all 437 cells, extrapolated** (read + style + first cell + mean x 436), one process | **8.5** |
| the same split over 2 processes (idealised: cell part x 1/2, each process pays the one-time part) | 6.7 |
| the kit's per-cell check time on the same 40 cells, sum | 6.8 |

The Magic figure is DRC only; the kit's covers its eight checks (grid, LEF vs layout, contacts, pin
access, abutment (the cell with itself in five placements, every neighbour edge profile left/right, the
flipped rows above and below with the stated neighbour set of checks/flipped.py), wells/taps (each cell
edge against every distinct edge of the library), relaxed rules, function). They are not the same work:
the comparison says what the kit costs beside one sign-off DRC pass, not which is faster at the same task.

Per-cell Magic sample (s, boxes): `a2111o_1` 3.04/16, `a211oi_1` 0.01/11, `a21o_1` 0.01/12, `a221oi_2` 0.01/24, `a2bb2o_2` 0.01/20, `a311oi_4` 0.01/45, `a32oi_1` 0.01/13, `and2_1` 0.01/13, `and3b_2` 0.01/22, `and4bb_4` 0.01/27, `bufinv_16` 0.02/53, `clkdlybuf4s18_2` 0.01/19, `clkinvlp_2` 0.00/7, `dfbbp_1` 0.02/65, `dfstp_2` 0.02/48, `dlclkp_4` 0.01/37, `dlrtp_4` 0.01/36, `dlygate4sd3_1` 0.01/15, `einvn_0` 0.00/10, `fa_2` 0.01/42, `ha_2` 0.01/26, `lpflow_clkbufkapwr_1` 0.00/7, `lpflow_decapkapwr_12` 0.00/5, `lpflow_isobufsrc_1` 0.00/11, `lpflow_lsbuf_lh_isowell_tap_1` 0.01/0, `mux2_8` 0.01/39, `nand2_8` 0.01/35, `nand4_1` 0.00/11, `nor2_2` 0.01/11, `nor3b_2` 0.01/21, `nor4bb_4` 0.01/42, `o211ai_1` 0.01/11, `o21ba_1` 0.01/17, `o221ai_2` 0.01/24, `o2bb2a_4` 0.01/32, `o311ai_4` 0.01/45, `o32ai_1` 0.01/13, `or2_1` 0.00/11, `or3b_2` 0.01/21, `or4bb_4` 0.01/29.
