"""What a test needs from the machine: the kit under $PDK_ROOT, the platforms under $FLOW_HOME,
tools on PATH, files that `make test` builds.  Each helper fails the test with one line naming the
missing path or tool (pytest.fail, no traceback); nothing here skips."""
import os
import shutil
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = PDK_ROOT / PDK                                   # the kit
HD = KIT / "libs.ref" / "sky130_fd_sc_hd"               # the kit's hd library
HS_PLATFORM = FLOW_HOME / "platforms" / "sky130hs"     # ORFS's hs platform
HD_PLATFORM = FLOW_HOME / "platforms" / "sky130hd"


def need_path(path, what="", empty_ok=False):
    """`path` (file or folder) must exist (and a file be non-empty); returns it as a Path."""
    p = Path(path)
    if not p.exists():
        pytest.fail(f"{p}: missing{' (' + what + ')' if what else ''}", pytrace=False)
    if p.is_file() and not empty_ok and p.stat().st_size == 0:
        pytest.fail(f"{p}: empty{' (' + what + ')' if what else ''}", pytrace=False)
    return p


def need_tool(name):
    """`name` must be on PATH; returns its full path."""
    w = shutil.which(name)
    if w is None:
        pytest.fail(f"{name}: not found on PATH", pytrace=False)
    return w


# ---- appended helpers: the kit files the tools read, the build products of `make test`, and the
# needs of each tool as one call.  Each fails the test with one line, as need_path and need_tool.
ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"                                  # what `make test` builds
MAGIC_TECH = KIT / "libs.tech" / "magic" / f"{PDK}.tech"
HD_GDS = HD / "gds" / "sky130_fd_sc_hd.gds"
HD_LEF = HD / "lef" / "sky130_fd_sc_hd.lef"
HD_TLEF = HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
HD_LIB_TT = HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HS_GDS = HS_PLATFORM / "gds" / "sky130_fd_sc_hs.gds"


def need_glob(folder, pattern, what=""):
    """At least one file matching `pattern` in `folder`; returns the sorted matches."""
    folder = need_path(folder, what)
    hits = sorted(folder.glob(pattern))
    if not hits:
        pytest.fail(f"{folder / pattern}: missing{' (' + what + ')' if what else ''}", pytrace=False)
    return hits


def _tools(check):
    """one of ug130.tools' need_* (the one list of what each tool needs from the kit), its
    ToolError turned into a one-line test failure"""
    from ug130 import tools
    try:
        getattr(tools, check)()
    except tools.ToolError as e:
        pytest.fail(str(e), pytrace=False)


def need_magic():
    """magic on PATH, the kit's rc file (ug130.tools.need_magic) and the tech file it loads."""
    _tools("need_magic")
    need_path(MAGIC_TECH, "the kit's Magic tech file")


def need_netgen():
    """netgen on PATH and the kit's netgen setup."""
    _tools("need_netgen")


def need_kit_drc():
    """klayout on PATH and the kit's KLayout DRC deck."""
    _tools("need_klayout")


def need_ngspice():
    """ngspice on PATH, the kit's spinit and its combined model library."""
    _tools("need_ngspice")


def need_icarus():
    """Icarus Verilog: iverilog and vvp on PATH."""
    need_tool("iverilog")
    need_tool("vvp")
