"""Tiny ngspice runner shared by the sizing script and its tests."""
import os
import shutil
import string
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "sizing"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = f"{PDK_ROOT}/sky130A/libs.tech/ngspice/spinit"


def render(template: str, **kw) -> str:
    text = (HERE / template).read_text()
    kw.setdefault("lib", LIB)
    return string.Template(text).substitute({k: str(v) for k, v in kw.items()})


def start(name: str, deck: str, builddir: Path = BUILD) -> subprocess.Popen:
    """Write build/sizing/<name>.sp (+ .spiceinit) and start ngspice on it."""
    builddir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPINIT, builddir / ".spiceinit")
    (builddir / f"{name}.sp").write_text(deck)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=builddir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(proc: subprocess.Popen, name: str, builddir: Path = BUILD) -> dict:
    """Wait; return {printed expression (lower case): float}. Raise on ngspice failure."""
    out, _ = proc.communicate(timeout=600)
    (builddir / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {builddir / (name + '.log')}")
    vals = {}
    for line in out.splitlines():
        if " = " in line:
            k, _, v = line.partition(" = ")
            try:
                vals[k.strip().lower()] = float(v.split()[0])
            except (ValueError, IndexError):
                pass
    return vals


def measures(proc: subprocess.Popen, name: str, meas: dict, builddir: Path = BUILD) -> dict:
    """Finish a run and return {key: value} for every `meas` entry (key -> .meas name);
    fail with one line naming the run if ngspice printed no value for one of them."""
    raw = finish(proc, name, builddir)
    m = {k: raw[e.lower()] for k, e in meas.items() if e.lower() in raw}
    missing = set(meas) - set(m)
    if missing:
        raise RuntimeError(f"{name}: ngspice printed no value for {sorted(missing)}")
    return m


def read_wrdata(path: Path) -> list[list[float]]:
    """wrdata writes (scale, value) column pairs; return the value columns."""
    cols = None
    for line in Path(path).read_text().split("\n"):
        f = line.split()
        if not f:
            continue
        try:
            nums = [float(x) for x in f]
        except ValueError:
            continue
        vals = nums[1::2]
        if cols is None:
            cols = [[] for _ in vals]
        for c, v in zip(cols, vals):
            c.append(v)
    return cols or []
