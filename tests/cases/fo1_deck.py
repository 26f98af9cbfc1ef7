"""A fan-out-of-one deck for fscl_buf_1, written apart from sim/ (issue 13's FO1 figure).

  python tests/cases/fo1_deck.py CORNER [RECIPE]   rise and fall FO1 delay in ns; RECIPE: one of
                                                   pex_structures.RECIPES (default: the project's
                                                   R+C extraction, tools.magic_extract mode "rc")

The chain, every cell Magic extracted, biased by one extracted fscl_bias_1 fed with Iref =
tech/sizing.toml bias.iref_ua:

    PWL A -> fscl_in_1 -> fscl_buf_1 (drv) -> fscl_buf_1 (dut) -> fscl_buf_1 (ld) -> fscl_buf_1 (ld2)

The dut's input pair comes from a cell like itself (its slew is a FO1 slew) and its output pair
drives one cell like itself (its load is one gate, Miller effect and wiring included); ld2 gives
ld its own load.  Delay: from the zero crossing of the dut's input difference (A - A_N) to that of
its output difference (X - X_N), A rising (X rising: rise) and A falling (fall).  Nothing here
comes from sim/ (no bench piece, threshold or driver of the characteriser)."""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pex_structures  # noqa: E402  (puts src/ on the path)
from ug130 import pex, tools  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
P = "ug130_cml__"
CELLS = ("fscl_bias_1", "fscl_in_1", "fscl_buf_1")
STEPS = 7000                      # transient points (2 ps each): 14 ns, a count, not a time limit


def deck(netlists, model_lib, corner):
    """The deck text; `netlists` {cell (without prefix): extracted netlist path}."""
    iref = tomllib.loads((ROOT / "tech" / "sizing.toml").read_text())["bias"]["iref_ua"]
    sup = dict(VGND="0", VNB="0", VPB="vdd", VPWR="vdd", VBN="vbn", VBP="vbp")

    def inst(name, cell, pins):
        pins = dict(sup, **pins)
        ports, _ = pex.read_subckt(netlists[cell], P + cell)
        return f"X{name} " + " ".join(pins[p] for p in ports) + f" {P}{cell}"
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


def measure(corner, workdir, recipe=None):
    """{'rise': ns, 'fall': ns}: each cell of the chain extracted from build/gds by the project's
    R+C recipe (or by `recipe` of pex_structures.RECIPES), the deck run in workdir."""
    workdir = Path(workdir)
    nets = {}
    for c in CELLS:
        gds, top = GDS / f"{P}{c}.gds", P + c
        if not gds.is_file():
            raise tools.ToolError(f"{gds}: missing (make cells)")
        if recipe is None:
            nets[c] = tools.magic_extract(gds, top, workdir / c, mode="rc")
        else:
            nets[c] = pex_structures.run_recipe(recipe, gds, top, workdir / c)
    rc, vals = tools.ngspice_values(deck(nets, tools.model_lib(corner), corner), workdir, f"fo1_{corner}")
    if rc != 0 or not {"drise", "dfall"} <= set(vals):
        raise tools.ToolError(f"{workdir / f'fo1_{corner}.log'}: ngspice exit {rc}, no FO1 delay measured")
    return {"rise": vals["drise"] * 1e9, "fall": vals["dfall"] * 1e9}


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] not in pex_structures.RECIPES):
        sys.exit(f"usage: {sys.argv[0]} CORNER [RECIPE]; RECIPE one of {sorted(pex_structures.RECIPES)}")
    corner, recipe = sys.argv[1], (sys.argv[2] if len(sys.argv) == 3 else None)
    try:
        d = measure(corner, ROOT / "build" / "fo1" / f"{corner}_{recipe or 'rc'}".replace(" ", "_").replace(",", ""), recipe)
    except (tools.ToolError, pex.PexError) as e:
        sys.exit(f"error: {e}")
    print(f"fscl_buf_1 FO1 A->X, {corner}, {recipe or 'R+C (tools.magic_extract rc)'}: "
          f"rise {d['rise']:.4f} ns, fall {d['fall']:.4f} ns")
