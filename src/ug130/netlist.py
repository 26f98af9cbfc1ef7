"""Render a hand-written schematic template (cells/spice/<cell>.spice.in) with the sizes of
tech/sizing.toml: each {section.key} is replaced by its value.  Plain .spice cells are copied.

    python -m ug130.netlist CELL OUT.spice
"""
import re
import sys
import tomllib

from .template import ROOT, TECH


PENDING = ROOT / "sim" / "cells" / "pending"


def render(cell, pending=False):
    """The schematic of `cell` with sizes filled in.  With pending=True a cell whose layout is
    not drawn yet may also come from sim/cells/pending/ (kept out of cells/spice/ so that it
    does not enter the library's cell list); the DC checkers use that."""
    src = ROOT / "cells" / "spice" / f"{cell}.spice"
    if src.exists():
        return src.read_text()
    tpl = ROOT / "cells" / "spice" / f"{cell}.spice.in"
    if not tpl.exists() and pending and (PENDING / f"{cell}.spice.in").exists():
        tpl = PENDING / f"{cell}.spice.in"
    if not tpl.exists():
        raise FileNotFoundError(f"{tpl}: no schematic for {cell}")
    sz = tomllib.load(open(TECH / "sizing.toml", "rb"))

    def sub(m):
        sec, key = m.group(1), m.group(2)
        try:
            return f"{sz[sec][key]:g}"
        except KeyError:
            raise KeyError(f"{tpl}: {{{sec}.{key}}} is not in tech/sizing.toml")
    return re.sub(r"\{(\w+)\.(\w+)\}", sub, tpl.read_text())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m ug130.netlist CELL OUT.spice", file=sys.stderr)
        return 2
    try:
        text = render(argv[0])
    except (FileNotFoundError, KeyError) as e:
        print(f"ug130.netlist: {e}", file=sys.stderr)
        return 2
    try:
        open(argv[1], "w").write(text)
    except OSError as e:
        print(f"ug130.netlist: {argv[1]}: cannot write ({e.strerror})", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
