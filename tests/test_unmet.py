"""reports/unmet.md, the one list of unmet figures: its form (one table, every row with every
column filled) and that every make target it names is a target of our Makefiles.  Each rule has
a damaged copy that must fail and the clean file that passes."""
import re
import subprocess
from pathlib import Path

import pytest

from needs import need_path, need_tool

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "reports" / "unmet.md"
COLUMNS = ["figure", "target", "measured (corner, load, method)", "make target"]
NOT_YET = "not measured yet"


class Bad(ValueError):
    pass


def _cells(line):
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise Bad(f"not a table row: {line!r}")
    return [c.strip() for c in s[1:-1].split("|")]


def rows(text):
    """The table's rows as dicts; Bad with one line on any fault of form."""
    lines = [ln for ln in text.splitlines() if ln.strip().startswith("|")]
    if len(lines) < 2:
        raise Bad("no table")
    # one table: its lines are contiguous
    idx = [i for i, ln in enumerate(text.splitlines()) if ln.strip().startswith("|")]
    if idx != list(range(idx[0], idx[0] + len(idx))):
        raise Bad("more than one table")
    if _cells(lines[0]) != COLUMNS:
        raise Bad(f"header {_cells(lines[0])} is not {COLUMNS}")
    if not all(re.fullmatch(r":?-+:?", c) for c in _cells(lines[1])) or len(_cells(lines[1])) != len(COLUMNS):
        raise Bad("second line is not the header rule")
    out = []
    for ln in lines[2:]:
        c = _cells(ln)
        if len(c) != len(COLUMNS):
            raise Bad(f"row has {len(c)} columns, not {len(COLUMNS)}: {ln.strip()[:60]}")
        if any(not x for x in c):
            raise Bad(f"row has an empty column: {ln.strip()[:60]}")
        out.append(dict(zip(COLUMNS, c)))
    return out


def make_targets():
    """Every target our Makefile (and mk/*.mk) defines: make's database, nothing run."""
    need_tool("make")
    r = subprocess.run(["make", "-pRrq", "-C", str(ROOT), "ug130-no-such-target"],
                       capture_output=True, text=True)
    t = set()
    for ln in r.stdout.splitlines():
        m = re.match(r"^([A-Za-z0-9_./%-]+):(?!=)", ln)
        if m:
            t.add(m.group(1))
    if "test" not in t:
        raise Bad(f"make printed no database: {r.stderr.strip()[-200:]}")
    return t


def check(text, targets):
    rs = rows(text)
    for r in rs:
        mt = r["make target"]
        if mt == NOT_YET:
            continue
        m = re.fullmatch(r"`make ([A-Za-z0-9_./-]+)`", mt)
        if not m:
            raise Bad(f"make target {mt!r} is neither `make TARGET` nor {NOT_YET!r}")
        if m.group(1) not in targets:
            raise Bad(f"make target {m.group(1)!r} is not defined in the Makefiles")
    return rs


@pytest.fixture(scope="module")
def text():
    return need_path(UNMET, "the list of unmet figures").read_text()


@pytest.fixture(scope="module")
def targets():
    return make_targets()


def test_unmet_form(text, targets):
    for r in check(text, targets):
        assert r["measured (corner, load, method)"] != r["target"], r["figure"]


def _swap(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def test_unmet_damaged_copies_fail(text, targets):
    row = next(ln for ln in text.splitlines() if ln.startswith("| adder8 carry delay"))
    damaged = {
        "empty column": _swap(text, "| `make measure` |", "|  |"),
        "column missing": _swap(text, row, row.rsplit("|", 2)[0] + "|"),
        "extra column": _swap(text, row, row + " x |"),
        "undefined target": _swap(text, "`make measure`", "`make measure-nosuch`"),
        "not a make command": _swap(text, "`make measure`", "measure"),
        "header renamed": _swap(text, "| figure | target |", "| figure | goal |"),
        "second table": text + "\n\n" + "\n".join(text.splitlines()[-3:]) + "\n",
    }
    for what, t in damaged.items():
        with pytest.raises(Bad):
            check(t, targets)
        # and the clean text passes with the same targets (the damage, not the reader, failed it)
    check(text, targets)


def test_unmet_not_measured_yet_accepted_only_verbatim(text, targets):
    assert any(r["make target"] == NOT_YET for r in check(text, targets))
    t = _swap(text, f"| {NOT_YET} |\n", "| not measured |\n")
    with pytest.raises(Bad):
        check(t, targets)


CI_TOOLS = ["magic", "netgen", "klayout", "ngspice", "openroad", "sta", "iverilog", "vvp", "make", "apt-get"]


def run_ci(tmp_path, make_rc=0, apt_rc=0, drop=(), env_extra=None):
    """.ci/run with every tool it takes from the machine replaced by a stub (make exits make_rc,
    apt-get apt_rc), nothing else of the machine on PATH but /usr/bin:/bin (bash, cat, nproc)."""
    import os
    bind = tmp_path / "bin"
    bind.mkdir(exist_ok=True)
    for t in CI_TOOLS:
        if t in drop:
            continue
        rc = {"make": make_rc, "apt-get": apt_rc}.get(t, 0)
        (bind / t).write_text(f"#!/bin/sh\necho stub-{t} \"$@\"\nexit {rc}\n")
        (bind / t).chmod(0o755)
    env = {"PATH": f"{bind}:/usr/bin:/bin", "HOME": str(tmp_path), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
           "FLOW_HOME": os.environ.get("FLOW_HOME", "/opt/orfs/flow")}
    env.update(env_extra or {})
    r = subprocess.run(["bash", str(need_path(ROOT / ".ci" / "run", "CI script"))], env=env,
                       capture_output=True, text=True)
    return r


@pytest.mark.parametrize("make_rc", [0, 3])
def test_ci_prints_unmet_last_and_keeps_make_rc(tmp_path, make_rc):
    r = run_ci(tmp_path, make_rc=make_rc)
    assert r.returncode == make_rc, r.stderr
    assert "stub-make test -j" in r.stdout
    assert r.stdout.rstrip().endswith(UNMET.read_text().rstrip())
    assert r.stdout.index("stub-make test") < r.stdout.index("# Unmet figures")


@pytest.mark.parametrize("tool", ["sta", "ngspice", "magic"])
def test_ci_missing_tool_is_one_line(tmp_path, tool):
    r = run_ci(tmp_path, drop=(tool,))
    assert r.returncode == 2
    assert r.stderr.strip().splitlines() == [f"ci: {tool}: not found on PATH"]
    assert "stub-make" not in r.stdout and r.stdout.rstrip().endswith(UNMET.read_text().rstrip())


def test_ci_missing_kit_is_one_line(tmp_path):
    r = run_ci(tmp_path, env_extra={"PDK_ROOT": str(tmp_path / "nokit")})
    assert r.returncode == 2
    assert r.stderr.strip().splitlines() == [f"ci: {tmp_path / 'nokit' / 'sky130A'}: missing"]
    assert "stub-make" not in r.stdout


def test_ci_missing_platform_is_one_line(tmp_path):
    r = run_ci(tmp_path, env_extra={"FLOW_HOME": str(tmp_path / "nokit")})
    assert r.returncode == 2
    assert r.stderr.strip().splitlines() == [f"ci: {tmp_path / 'nokit' / 'platforms' / 'sky130hs'}: missing"]


def test_ci_failed_apt_is_a_failure(tmp_path):
    r = run_ci(tmp_path, apt_rc=100)
    assert r.returncode == 2 and "apt-get" in r.stderr and "stub-make" not in r.stdout
