"""Every entry point that a make target runs fails, when a tool or a kit file it needs is missing,
with ONE line on stderr naming the tool or the path and a non-zero exit: no traceback, and before
any long work (each case here runs in seconds).  Pool sizes come from the CPUs the process may
run on (its affinity, `taskset`), not from the host's count.

Each entry point runs as a subprocess on a copy of the repo's sources in a tmp folder (so that
nothing is written under build/ of the working tree), with
- a PATH that lacks one tool: a tmp folder of symlinks to every other program on PATH;
- a kit that lacks one file: a tmp folder mirroring $PDK_ROOT/$PDK (symlinks) without it;
- PDK_ROOT=<tmp>/nokit or PDK=nokit (the made-up name of a kit that is not there)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from needs import KIT, need_path, need_tool

ROOT = Path(__file__).resolve().parents[1]
PY = sys.executable
COPY = ("src", "sim", "tech", "cells", "flow", "lib", "mk")      # and the top folder's Makefile, *.toml, *.txt
CELL = "ug130_cml__cmos_inv_1"


def _copy_tree(dst):
    dst.mkdir(parents=True)
    ign = shutil.ignore_patterns("__pycache__", "*.pyc")
    for name in COPY:
        shutil.copytree(ROOT / name, dst / name, ignore=ign)
    for f in ROOT.iterdir():          # the Makefile and what it reads (pyproject.toml, constraints)
        if f.is_file() and (f.name == "Makefile" or f.suffix in (".toml", ".txt")):
            shutil.copy2(f, dst / f.name)
    return dst


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A copy of the sources: every run below reads it and writes only under it (or tmp)."""
    return _copy_tree(tmp_path_factory.mktemp("entry") / "repo")


def path_without(tmp, *drop):
    """A PATH of one tmp folder holding a symlink to every program on PATH but `drop`."""
    d = tmp / ("bin-without-" + "-".join(drop))
    d.mkdir()
    seen = set(drop)
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        if not os.path.isdir(folder):
            continue
        for e in os.scandir(folder):
            if e.name in seen or e.is_dir() or not os.access(e.path, os.X_OK):
                continue
            seen.add(e.name)
            (d / e.name).symlink_to(os.path.realpath(e.path) if e.is_symlink() else e.path)
    for n in drop:
        assert shutil.which(n, path=str(d)) is None, n
    return str(d)


def kit_without(tmp, *drop):
    """PDK_ROOT of a kit mirroring the real one ($PDK_ROOT/$PDK, symlinks) without the paths
    `drop` (relative to the kit, e.g. libs.tech/netgen)."""
    need_path(KIT, "the kit")
    root = tmp / "kit"
    dst = root / KIT.name

    def mirror(src, out, rel):
        out.mkdir(parents=True)
        for child in sorted(src.iterdir()):
            r = f"{rel}{child.name}"
            if r in drop:
                continue
            if any(d.startswith(r + "/") for d in drop):
                mirror(child, out / child.name, r + "/")
            else:
                (out / child.name).symlink_to(child)
    mirror(KIT, dst, "")
    return root


def run(tree, args, env=None, cwd=None, affinity=None):
    e = dict(os.environ)
    e["PYTHONPATH"] = str(tree / "src")
    for k in ("SIM_JOBS", "CHAR_JOBS", "QA_JOBS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        e.pop(k, None)
    e.update(env or {})
    pre = (lambda: os.sched_setaffinity(0, affinity)) if affinity else None
    return subprocess.run(args, cwd=cwd or tree, env=e, capture_output=True, text=True, preexec_fn=pre)


def assert_one_line(r, *names):
    """Non-zero exit, no traceback, the last stderr line names every one of `names`."""
    err = r.stderr.strip()
    assert r.returncode != 0, f"exit 0:\n{r.stdout[-2000:]}\n{err[-2000:]}"
    assert "Traceback" not in err, err
    last = err.splitlines()[-1] if err else ""
    for n in names:
        assert str(n) in last, f"{n!r} not in the last stderr line {last!r}:\n{err[-2000:]}"
    return last


# ------------------------------------------------------------------ the entry points
def test_signoff_without_magic(tree, tmp_path):
    need_tool("magic")
    r = run(tree, [PY, "-m", "ug130.signoff", CELL], {"PATH": path_without(tmp_path, "magic")})
    assert_one_line(r, "magic: not found on PATH")
    assert not (tree / "build" / "signoff").exists()       # failed before any work


def test_signoff_without_the_kits_netgen_setup(tree, tmp_path):
    kit = kit_without(tmp_path, "libs.tech/netgen")
    r = run(tree, [PY, "-m", "ug130.signoff", CELL], {"PDK_ROOT": str(kit)})
    assert_one_line(r, kit / KIT.name / "libs.tech/netgen" / f"{KIT.name}_setup.tcl", "netgen setup")


def test_signoff_with_a_wrong_kit_name(tree):
    r = run(tree, [PY, "-m", "ug130.signoff", CELL], {"PDK": "nokit"})
    assert_one_line(r, "nokit/libs.tech/magic/nokit.magicrc", "missing")


def test_extract_without_a_kit(tree, tmp_path):
    r = run(tree, [PY, "sim/extract/electrical.py", "extract", CELL], {"PDK_ROOT": str(tmp_path / "nokit")})
    assert_one_line(r, tmp_path / "nokit", "magicrc", "missing")


def test_electrical_run_without_ngspice(tree, tmp_path):
    r = run(tree, [PY, "sim/extract/electrical.py", "run", "--cell", CELL, "--csv", str(tmp_path / "e.csv"),
                   "--md", str(tmp_path / "e.md")], {"PATH": path_without(tmp_path, "ngspice")})
    assert_one_line(r, "ngspice: not found on PATH")
    assert not (tree / "build" / "sim").exists() and not (tmp_path / "e.csv").exists()


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_electrical_run_without_icarus(tree, tmp_path, tool):
    need_tool("ngspice")
    r = run(tree, [PY, "sim/extract/electrical.py", "run", "--cell", CELL, "--csv", str(tmp_path / "e.csv"),
                   "--md", str(tmp_path / "e.md")], {"PATH": path_without(tmp_path, tool)})
    assert_one_line(r, f"{tool}: not found on PATH")


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_verilog_run_without_icarus(tmp_path, monkeypatch, tool):
    """ugsim.icarus_outputs itself (not only the entry points' check up front)."""
    sys.path.insert(0, str(ROOT / "sim" / "extract"))
    import ugsim
    monkeypatch.setenv("PATH", path_without(tmp_path, tool))
    with pytest.raises(ugsim.SimError, match=f"^{tool}: not found on PATH$"):
        ugsim.icarus_outputs(CELL, {}, [(0,), (1,)], tmp_path / "icarus")


def test_mixed_dc_without_the_kits_spinit(tree, tmp_path):
    kit = kit_without(tmp_path, "libs.tech/ngspice")
    r = run(tree, [PY, "sim/cells/mixed_dc.py", "--report", str(tmp_path / "m.md")], {"PDK_ROOT": str(kit)})
    assert_one_line(r, kit / KIT.name / "libs.tech/ngspice/spinit", "spinit")
    assert not (tmp_path / "m.md").exists()


def test_mixed_dc_with_a_wrong_kit_name(tree, tmp_path):
    r = run(tree, [PY, "sim/cells/mixed_dc.py", "--report", str(tmp_path / "m.md")], {"PDK": "nokit"})
    assert_one_line(r, "nokit/libs.tech/ngspice/spinit", "missing")


@pytest.mark.parametrize("args", [
    ["sim/cells/mixed_dc.py", "--corners", "tt"],
    ["sim/cells/logic_dc.py", "--corner", "tt"],
    ["sim/cells/arith_dc.py", "--corners", "tt"],
    ["sim/sizing/size.py", "--no-write"],
    ["sim/char/char.py", "tt", "OUT"],
    ["sim/char/libcheck.py", "resim", "tt", "lib/ug130_cml__tt_025C_1v80.lib"],
], ids=lambda a: a[0].split("/")[-1])
def test_ngspice_runs_without_ngspice(tree, tmp_path, args):
    args = [str(tmp_path / "out.lib") if x == "OUT" else x for x in args]
    r = run(tree, [PY, *args], {"PATH": path_without(tmp_path, "ngspice")})
    assert_one_line(r, "ngspice: not found on PATH")


def test_char_without_a_kit(tree, tmp_path):
    r = run(tree, [PY, "sim/char/char.py", "ss", str(tmp_path / "o.lib")], {"PDK_ROOT": str(tmp_path / "nokit")})
    assert_one_line(r, tmp_path / "nokit", "missing")


def test_compare_without_the_hd_liberty(tree, tmp_path):
    kit = kit_without(tmp_path, "libs.ref/sky130_fd_sc_hd/lib")
    r = run(tree, [PY, "sim/char/compare.py", str(tmp_path / "cells.md")], {"PDK_ROOT": str(kit)})
    assert_one_line(r, "sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "hd tt Liberty")


def test_compare_without_a_kit(tree, tmp_path):
    r = run(tree, [PY, "sim/char/compare.py", str(tmp_path / "cells.md")], {"PDK_ROOT": str(tmp_path / "nokit")})
    assert_one_line(r, tmp_path / "nokit", "sky130_fd_sc_hd__tt_025C_1v80.lib", "missing")


def test_block_signoff_without_openroad(tree, tmp_path):
    r = run(tree, [PY, "flow/block_signoff.py", "--design", "adder8", "--results", str(tmp_path / "res"),
                   "--cells", "ug130_cml", "--spice", str(tmp_path / "c.spice"), "--lef", "lib/ug130_cml.lef",
                   "--out", str(tmp_path / "out")], {"PATH": path_without(tmp_path, "openroad")})
    assert_one_line(r, "openroad: not found on PATH")
    assert not (tmp_path / "out").exists()


def test_block_signoff_without_the_kits_netgen_setup(tree, tmp_path):
    kit = kit_without(tmp_path, "libs.tech/netgen")
    r = run(tree, [PY, "flow/block_signoff.py", "--design", "adder8", "--results", str(tmp_path / "res"),
                   "--cells", "ug130_cml", "--spice", str(tmp_path / "c.spice"), "--lef", "lib/ug130_cml.lef",
                   "--out", str(tmp_path / "out")], {"PDK_ROOT": str(kit)})
    assert_one_line(r, "libs.tech/netgen", "netgen setup")


def test_measure_without_magic(tree, tmp_path):
    r = run(tree, [PY, "sim/block/measure.py", "--out", str(tmp_path / "m"), "--report", str(tmp_path / "a.md")],
            {"PATH": path_without(tmp_path, "magic")})
    assert_one_line(r, "magic: not found on PATH")


def test_area_without_a_kit(tree, tmp_path):
    r = run(tree, [PY, "-m", "ug130.area", "lib/ug130_cml.lef", str(tmp_path / "area.md")],
            {"PDK_ROOT": str(tmp_path / "nokit")})
    assert_one_line(r, tmp_path / "nokit", "sky130_fd_sc_hd.lef", "missing")
    assert not (tmp_path / "area.md").exists()


@pytest.mark.parametrize("args", [["-m", "ug130.lefgen", "OUT", "GDS"], ["-m", "ug130.build", "--merge", "OUT", "GDS"]],
                         ids=["lefgen", "build-merge"])
def test_layout_tools_on_a_missing_gds(tree, tmp_path, args):
    gds = tmp_path / "no_such_cell.gds"
    args = [str(tmp_path / "out") if x == "OUT" else str(gds) if x == "GDS" else x for x in args]
    r = run(tree, [PY, *args])
    assert_one_line(r, gds, "missing")


# ------------------------------------------------------------------ the QA kit's benchmark
def test_bench_without_the_kits_magic_rc(tree, tmp_path):
    kit = kit_without(tmp_path, "libs.tech/magic")
    r = run(tree, [PY, "-m", "ulna_gauge.bench", "--out", str(tmp_path / "b.md")], {"PDK_ROOT": str(kit)})
    assert_one_line(r, kit / KIT.name / "libs.tech/magic" / f"{KIT.name}.magicrc", "missing")
    assert not (tmp_path / "b.md").exists()


def test_bench_with_a_foreign_magic_rc(tree, tmp_path):
    """An rc file that loads no tech: Magic exits 0 with its "minimum" tech; the bench must stop
    (in seconds: the probe runs before the kit's long run)."""
    need_tool("magic")
    kit = kit_without(tmp_path, "libs.tech/magic")
    rc = kit / KIT.name / "libs.tech/magic" / f"{KIT.name}.magicrc"
    rc.parent.mkdir()
    rc.write_text("# not the kit's rc file: no tech load\n")
    r = run(tree, [PY, "-m", "ulna_gauge.bench", "--out", str(tmp_path / "b.md")], {"PDK_ROOT": str(kit)})
    assert_one_line(r, "'minimum' loaded", f"not '{KIT.name}'", rc)


def test_bench_magic_tech_check_passes_with_the_kit(tmp_path):
    """The same probe with the kit's rc file passes: the failure above comes from the rc file."""
    need_tool("magic")
    from ulna_gauge import bench
    need_path(bench.MAGICRC, "the kit's Magic rc file")
    bench.magic_probe(tmp_path)


def test_bench_drc_run_checks_the_tech_too(tmp_path, monkeypatch):
    """The timed drc(full) run checks the tech it loaded as well: with a foreign rc file it
    stops; with the kit's it gives its per-cell times."""
    need_tool("magic")
    from ulna_gauge import bench
    need_path(bench.MAGICRC, "the kit's Magic rc file")
    cell = "sky130_fd_sc_hd__inv_1"
    assert cell in bench.run_magic([cell], tmp_path)["per"]
    bad = tmp_path / "foreign.magicrc"
    bad.write_text("# not the kit's rc file: no tech load\n")
    monkeypatch.setattr(bench, "MAGICRC", bad)
    with pytest.raises(bench.BenchError, match="'minimum' loaded"):
        bench.run_magic([cell], tmp_path)


def test_ulna_gauge_imports_nothing_of_ug130():
    for f in sorted((ROOT / "src" / "ulna_gauge").rglob("*.py")):
        assert not re.search(r"^\s*(from|import)\s+ug130\b", f.read_text(), re.M), f


# ------------------------------------------------------------------ make-time calls
def _broken_desc_tree(tmp_path):
    t = _copy_tree(tmp_path / "repo")
    (t / "sim/extract/cells.toml").write_text("[cell.x\nkind = 1\n")      # not TOML
    return t


def test_liberty_cells_on_a_broken_description(tmp_path):
    t = _broken_desc_tree(tmp_path)
    r = run(t, ["python3", "sim/extract/ugsim.py", "liberty-cells"])
    assert_one_line(r, "error:", t / "sim/extract/cells.toml")
    assert r.stdout.strip() == ""


def test_liberty_target_on_a_broken_description(tmp_path):
    """make's $(shell ... liberty-cells) prints its one line; the Liberty target then stops with
    one line, not with a characterisation of no cells."""
    need_tool("make")
    t = _broken_desc_tree(tmp_path)
    stamp = t / "build/venv/.stamp"           # the venv counted as made (it is not used here)
    stamp.parent.mkdir(parents=True)
    stamp.touch()
    r = run(t, ["make", "-s", f"PY={PY}", "build/char/regen/ug130_cml__tt_025C_1v80.lib"])
    assert r.returncode != 0 and "Traceback" not in r.stderr, r.stderr
    lines = [ln for ln in r.stderr.strip().splitlines() if not ln.startswith("make: *** ")]  # make's own note
    assert len(lines) == 2, r.stderr
    assert lines[0].startswith("error: ") and str(t / "sim/extract/cells.toml") in lines[0], r.stderr
    assert lines[1].startswith("liberty.mk: no Liberty cells"), r.stderr
    assert not (t / "build/char").exists()


# ------------------------------------------------------------------ pool sizes
def _two_cpus():
    cpus = sorted(os.sched_getaffinity(0))
    return set(cpus[:2])


POOLS = ("import sys; sys.path[:0] = ['sim/extract', 'sim/char']\n"
         "import electrical, char\nfrom ug130 import tools\n"
         "print(electrical.sim_jobs(), char.char_jobs(), tools.jobs('SIM_JOBS'), tools.jobs('CHAR_JOBS'), tools.cores())\n")


def test_pool_sizes_follow_the_affinity(tree):
    cpus = _two_cpus()
    n = len(cpus)
    r = run(tree, [PY, "-c", POOLS], affinity=cpus)
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == [str(n)] * 5, (cpus, r.stdout)
    r = run(tree, [PY, "-c", POOLS], affinity={min(cpus)})
    assert r.stdout.split() == ["1"] * 5, r.stdout
    r = run(tree, [PY, "-c", POOLS], {"SIM_JOBS": "1", "CHAR_JOBS": "3"}, affinity=cpus)   # just inside
    assert r.stdout.split() == ["1", "3", "1", "3", str(n)], r.stdout


def test_qa_jobs_default_follows_the_affinity(tree):
    cpus = _two_cpus()
    code = ("import ulna_gauge.cli as c\nc.check = lambda a: print(a.jobs)\n"
            "c.main(['check', '--gds', 'g', '--lef', 'l', '--out', 'o'])\n")
    r = run(tree, [PY, "-c", code], affinity=cpus)
    assert r.returncode == 0 and r.stdout.split() == [str(len(cpus))], (r.stdout, r.stderr)


@pytest.mark.parametrize("value", ["0", "two", "-1", "1.5"])
def test_a_bad_sim_jobs_is_one_line(tree, tmp_path, value):
    need_tool("ngspice")
    r = run(tree, [PY, "sim/extract/electrical.py", "run", "--cell", CELL, "--csv", str(tmp_path / "e.csv"),
                   "--md", str(tmp_path / "e.md")], {"SIM_JOBS": value})
    assert_one_line(r, f"SIM_JOBS={value!r}: not a whole number >= 1")
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_a_bad_char_jobs_is_one_line(tree, tmp_path):
    need_tool("ngspice")
    r = run(tree, [PY, "sim/char/char.py", "tt", str(tmp_path / "o.lib")], {"CHAR_JOBS": "0"})
    assert_one_line(r, "CHAR_JOBS='0': not a whole number >= 1")
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr


def test_make_pool_defaults_follow_the_affinity(tree):
    """mk/liberty.mk: CHAR_JOBS = half the CPUs (its two corners run at once), at least 1;
    mk/qa.mk: QA_JOBS = the CPUs (nproc honours the affinity)."""
    need_tool("make")
    cpus = sorted(os.sched_getaffinity(0))
    show = "ug-show-jobs: ; @echo $(CHAR_JOBS) $(QA_JOBS)"
    for n in sorted({1, 2, len(cpus)} & set(range(1, len(cpus) + 1))):
        r = run(tree, ["make", "-s", "--no-print-directory", "--eval", show, "ug-show-jobs"],
                affinity=set(cpus[:n]))
        assert r.returncode == 0, r.stderr
        assert r.stdout.split() == [str(max(1, n // 2)), str(n)], (n, r.stdout, r.stderr)
