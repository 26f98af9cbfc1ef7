"""Liberty loading through liberty-parser."""
from __future__ import annotations

import os


class LibertyError(Exception):
    pass


def load_liberty(path: str) -> dict:
    """cell name -> liberty Group"""
    if not os.path.exists(path):
        raise LibertyError(f"{path}: Liberty file does not exist")
    try:
        from liberty.parser import parse_liberty
        with open(path) as f:
            lib = parse_liberty(f.read())
    except Exception as e:
        raise LibertyError(f"{path}: Liberty does not parse ({str(e).splitlines()[0] if str(e) else type(e).__name__})")
    cells = {}
    for grp in lib.get_groups("cell"):
        name = str(grp.args[0]).strip('"')
        cells[name] = grp
    return cells
