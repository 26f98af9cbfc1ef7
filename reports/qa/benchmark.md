# Benchmark: ulna-gauge on sky130_fd_sc_hd beside Magic drc(full)

Made by `make qa-bench` (`python -m ulna_gauge.bench --jobs 2 --magic-sample 40`) on vm: 8 CPUs, x86_64, Python 3.11.7.
Not a timed test: numbers vary with the host and its load.

## The kit (437 cells, -j 2, every check)

| measure | seconds |
|---|---|
| whole run, wall (process start to exit, all 437 cells) | **73.3** |
| wall per cell | 0.168 |
| of which: parsing the Liberty file (liberty-parser, measured alone) | 10.1 |
| per-cell check time (worker), median | 0.249 |
| per-cell check time, mean / max | 0.269 / 0.809 |
| per-cell check time, sum over cells (CPU in workers) | 117.7 |

Slowest cells: `sdfrbp_1` 0.81 s, `sdfrbp_2` 0.72 s, `dfbbn_2` 0.70 s, `sdfrtp_2` 0.70 s, `sdfrtp_4` 0.68 s.
Run summary: sky130_fd_sc_hd: 437 cells, 278 without hard findings; findings hard 338, relaxed 0, info 223; median cell yield 0.9990; 71.7 s

Target of issue 6: the whole hd library in under 2 minutes on 2 cores: **met** (73.3 s).

## Magic drc(full), sample of 40 cells (every 10th of the sorted list)

One Magic process (`magic -dnull -noconsole -rcfile sky130A.magicrc`), `gds read` of the library once,
`drc euclidean on; drc style drc(full)` once, then per cell `load; select top cell; drc check; drc catchup`,
timed in Tcl (`::tcl::clock::milliseconds`) and the boxes counted with `drc listall why`.

| measure | seconds |
|---|---|
| `gds read` of sky130_fd_sc_hd.gds | 2.7 |
| `drc euclidean on; drc style drc(full)` (once) | 0.4 |
| first `drc check` of the session (`a2111o_1`, includes one-time rule preparation) | 4.79 |
| drc(full) per cell, mean of the other 39 | 0.014 |
| drc(full) per cell, median / max of the other 39 | 0.010 / 0.062 |
| Magic process wall for the sample | 8.8 |
| **all 437 cells, extrapolated** (read + style + first cell + mean x 436), one process | **13.8** |
| the same split over 2 processes (idealised: cell part x 1/2, each process pays the one-time part) | 10.8 |
| the kit's per-cell check time on the same 40 cells, sum | 10.5 |

The Magic figure is DRC only; the kit's covers its eight checks (grid, LEF vs layout, contacts, pin
access, abutment in five placements, wells/taps, relaxed rules, function). They are not the same work:
the comparison says what the kit costs beside one sign-off DRC pass, not which is faster at the same task.

Per-cell Magic sample (s, boxes): `a2111o_1` 4.79/16, `a211oi_1` 0.01/11, `a21o_1` 0.01/12, `a221oi_2` 0.01/24, `a2bb2o_2` 0.01/20, `a311oi_4` 0.02/45, `a32oi_1` 0.01/13, `and2_1` 0.01/13, `and3b_2` 0.01/22, `and4bb_4` 0.01/27, `bufinv_16` 0.03/53, `clkdlybuf4s18_2` 0.01/19, `clkinvlp_2` 0.00/7, `dfbbp_1` 0.03/65, `dfstp_2` 0.02/48, `dlclkp_4` 0.02/37, `dlrtp_4` 0.02/36, `dlygate4sd3_1` 0.01/15, `einvn_0` 0.01/10, `fa_2` 0.02/42, `ha_2` 0.01/26, `lpflow_clkbufkapwr_1` 0.01/7, `lpflow_decapkapwr_12` 0.01/5, `lpflow_isobufsrc_1` 0.04/11, `lpflow_lsbuf_lh_isowell_tap_1` 0.06/0, `mux2_8` 0.02/39, `nand2_8` 0.02/35, `nand4_1` 0.01/11, `nor2_2` 0.01/11, `nor3b_2` 0.01/21, `nor4bb_4` 0.01/42, `o211ai_1` 0.01/11, `o21ba_1` 0.01/17, `o221ai_2` 0.01/24, `o2bb2a_4` 0.01/32, `o311ai_4` 0.02/45, `o32ai_1` 0.01/13, `or2_1` 0.01/11, `or3b_2` 0.01/21, `or4bb_4` 0.01/29.
