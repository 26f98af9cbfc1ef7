"""Tiny ngspice runner shared by the sizing script and its tests."""
import shutil
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "sizing"
sys.path.insert(0, str(ROOT / "src"))
from ug130.tools import ToolError, model_lib, need_ngspice, ngspice_popen, printed_values  # noqa: E402,F401


class SpiceError(RuntimeError):
    """An ngspice run failed or printed no value: one line naming the run and its log."""


def render(template: str, **kw) -> str:
    text = (HERE / template).read_text()
    kw.setdefault("lib", model_lib(kw["corner"]))
    return string.Template(text).substitute({k: str(v) for k, v in kw.items()})


def rundir(name: str, builddir: Path = BUILD) -> Path:
    """Each run has a work directory of its own, build/sizing/<name>/: its deck, its .spiceinit,
    its wrdata outputs and its log. Runs go in parallel, so nothing may be shared between them:
    with one .spiceinit rewritten in place by every start(), an ngspice starting while another
    run truncated it read an empty file, lost the kit's `set ngbehavior=hsa`, and gave other
    numbers from run to run."""
    return builddir / name


def start(name: str, deck: str, builddir: Path = BUILD) -> subprocess.Popen:
    """Write build/sizing/<name>/<name>.sp (+ its own .spiceinit) and start ngspice in there
    (ug130.tools.ngspice_popen: one thread)."""
    work = rundir(name, builddir)
    if work.exists():
        shutil.rmtree(work)  # no output of an earlier run can be read as this run's
    work.mkdir(parents=True)
    return ngspice_popen(deck, work, name, stderr=subprocess.STDOUT)


def finish(proc: subprocess.Popen, name: str, builddir: Path = BUILD) -> dict:
    """Wait for the process to end; return {printed expression (lower case): float}.
    Raise on ngspice failure. Output files of the run are complete once this returns."""
    out, _ = proc.communicate()
    log = rundir(name, builddir) / f"{name}.log"
    log.write_text(out)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice failed on {name}, see {log}")
    return printed_values(out)


def measures(proc: subprocess.Popen, name: str, meas: dict, builddir: Path = BUILD) -> dict:
    """Finish a run and return {key: value} for every `meas` entry (key -> .meas name);
    fail with one line naming the run if ngspice printed no value for one of them."""
    raw = finish(proc, name, builddir)
    m = {k: raw[e.lower()] for k, e in meas.items() if e.lower() in raw}
    missing = set(meas) - set(m)
    if missing:
        raise SpiceError(f"{name}: ngspice printed no value for {sorted(missing)}")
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
