"""A fan-out-of-one deck for fscl_buf_1, written apart from sim/ (issue 13's FO1 figure).

The chain, every cell Magic R+C extracted by the project's recipe (tools.magic_extract, mode
"rc"), biased by one extracted fscl_bias_1 fed with Iref = tech/sizing.toml bias.iref_ua:

    PWL A -> fscl_in_1 -> fscl_buf_1 (drv) -> fscl_buf_1 (dut) -> fscl_buf_1 (ld) -> fscl_buf_1 (ld2)

The dut's input pair comes from a cell like itself (its slew is a FO1 slew) and its output pair
drives one cell like itself (its load is one gate, Miller effect and wiring included); ld2 gives
ld its own load.  Delay: from the zero crossing of the dut's input difference (A - A_N) to that of
its output difference (X - X_N), A rising (X rising: drise) and A falling (dfall).  Nothing here
comes from sim/ (no bench piece, threshold or driver of the characteriser)."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
P = "ug130_cml__"
CELLS = ("fscl_bias_1", "fscl_in_1", "fscl_buf_1")
STEPS = 7000                      # transient points (2 ps each): 14 ns, a count, not a time limit


def ports(netlist, top):
    """The port order of `.subckt top` in an extracted netlist."""
    for ln in Path(netlist).read_text().splitlines():
        w = ln.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == top:
            return w[2:]
    raise ValueError(f"{netlist}: no .subckt {top}")


def deck(netlists, model_lib, corner):
    """The deck text; `netlists` {cell (without prefix): extracted netlist path}."""
    iref = tomllib.loads((ROOT / "tech" / "sizing.toml").read_text())["bias"]["iref_ua"]
    sup = dict(VGND="0", VNB="0", VPB="vdd", VPWR="vdd", VBN="vbn", VBP="vbp")

    def inst(name, cell, pins):
        pins = dict(sup, **pins)
        return f"X{name} " + " ".join(pins[p] for p in ports(netlists[cell], P + cell)) + f" {P}{cell}"
    lines = [f"* fscl_buf_1 fan-out of one, extracted, {corner}",
             f'.lib "{model_lib}" {corner}',
             *(f'.include "{netlists[c]}"' for c in CELLS),
             "Vdd vdd 0 1.8",
             f"Iref vdd vbn {iref}u",
             inst("bias", "fscl_bias_1", {}),
             "Va a 0 PWL(0 0 2n 0 2.1n 1.8 8n 1.8 8.1n 0)",
             inst("in", "fscl_in_1", dict(A="a", X="d0", X_N="d0n")),
             inst("drv", "fscl_buf_1", dict(A="d0", A_N="d0n", X="i", X_N="in")),
             inst("dut", "fscl_buf_1", dict(A="i", A_N="in", X="o", X_N="on")),
             inst("ld", "fscl_buf_1", dict(A="o", A_N="on", X="l", X_N="ln")),
             inst("ld2", "fscl_buf_1", dict(A="l", A_N="ln", X="m", X_N="mn")),
             ".control",
             f"tran 2p {STEPS * 2}p",
             "let di = v(i) - v(in)",
             "let do = v(o) - v(on)",
             "meas tran t_ir when di=0 cross=1",
             "meas tran t_or when do=0 cross=1",
             "meas tran t_if when di=0 cross=2",
             "meas tran t_of when do=0 cross=2",
             "let drise = t_or - t_ir",
             "let dfall = t_of - t_if",
             "print drise dfall",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"
