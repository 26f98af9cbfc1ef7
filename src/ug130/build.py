"""Build one cell's GDS from its generator input in cells/layout/.

    python -m ug130.build ug130_cml__cmos_inv_1 build/gds/ug130_cml__cmos_inv_1.gds
"""
import importlib.util
import sys

from .template import ROOT, T

PREFIX = T["library"]["name"] + "__"


def generators():
    gens = {}
    for path in sorted((ROOT / "cells" / "layout").glob("*.py")):
        spec = importlib.util.spec_from_file_location("ug130_cells_" + path.stem, path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        for k, v in vars(mod).items():
            if callable(v) and not k.startswith("_") and getattr(v, "__module__", None) == mod.__name__ \
                    and k not in ("grid_y",) and not isinstance(v, type):
                gens[PREFIX + k] = v
    return gens


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gens = generators()
    if argv and argv[0] == "--list":
        print("\n".join(sorted(gens)))
        return 0
    if argv and argv[0] == "--merge":
        import gdstk
        from .tools import ToolError, need_file
        lib = gdstk.Library(T["library"]["name"], unit=1e-6, precision=1e-9)
        try:
            for g in argv[2:]:
                need_file(g, "cell layout to merge")
                for c in gdstk.read_gds(g).cells:
                    lib.add(c)
            lib.write_gds(argv[1])
        except (ToolError, OSError) as e:
            print(f"ug130.build: {e}", file=sys.stderr)
            return 2
        return 0
    if len(argv) != 2:
        print("usage: python -m ug130.build CELL OUT.gds | --list | --merge OUT.gds IN.gds...", file=sys.stderr)
        return 2
    name, out = argv
    if name not in gens:
        print(f"ug130.build: no generator for cell '{name}' in cells/layout/", file=sys.stderr)
        return 2
    try:
        gens[name](name).write(out)
    except OSError as e:
        print(f"ug130.build: {out}: cannot write ({e})", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
