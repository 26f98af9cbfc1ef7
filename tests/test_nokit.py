"""A missing kit or tool fails the test that needs it with one line naming it; nothing is skipped.

pytest runs in a subprocess (cwd the repo) on a few real tests of the repo, selected by node id:
- two tests that read sky130_fd_sc_hd from the kit, with PDK_ROOT=<tmp>/nokit and with PDK=nokit;
- the OpenSTA test of the Liberty views with a PATH that holds only a python (no `sta`).
Each must fail (exit 1: tests ran and failed), with one line per test naming the missing path or
tool, no Python source shown and no "skipped".  The same tests with the machine as it is pass: the
failures come from the missing kit or tool and from nothing else."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_TESTS = ["tests/test_qa_checks.py::test_grid_clean",
             "tests/test_qa_function.py::test_hd_cells_clean"]
STA_TEST = "tests/test_liberty.py::test_opensta_reads_links_and_times[tt]"
# a section header of pytest's report: "____ ERROR at setup of test_x ____" or "____ test_x ____"
HEADER = re.compile(r"^_+ (?:ERROR at (?:setup|teardown) of )?(.+?) _+$")
END = re.compile(r"^(?:={3,}|\d+ (?:failed|passed|errors?)\b)")


def run_pytest(node_ids, **env):
    e = dict(os.environ)
    e.update(env)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider", *node_ids],
                       cwd=ROOT, env=e, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def messages(out):
    """{test name: [lines of its failure section]} from pytest's -q report."""
    got, name = {}, None
    for line in out.splitlines():
        m = HEADER.match(line)
        if m:
            name = m.group(1)
            got[name] = []
        elif name and END.match(line):
            name = None
        elif name and line.strip():
            got[name].append(line)
    return got


def assert_one_line_each(rc, out, node_ids, *words):
    assert rc == 1, f"exit {rc}, want 1 (tests ran and failed):\n{out}"
    assert "skip" not in out.lower(), out
    assert "Traceback" not in out and "needs.py" not in out and "pytest.fail" not in out, out
    got = messages(out)
    want = {n.split("::")[1] for n in node_ids}
    assert set(got) == want, out
    for name, lines in got.items():
        assert len(lines) == 1, f"{name}: {len(lines)} lines, want one:\n{out}"
        assert all(w in lines[0] for w in words), f"{name}: {lines[0]!r} lacks {words}"


@pytest.mark.parametrize("env", ["PDK_ROOT", "PDK"])
def test_missing_kit_fails_with_one_line(tmp_path, env):
    value = str(tmp_path / "nokit") if env == "PDK_ROOT" else "nokit"
    rc, out = run_pytest(KIT_TESTS, **{env: value})
    assert_one_line_each(rc, out, KIT_TESTS, "nokit", ": missing")
    # the line names the kit file that the tests read
    assert "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds: missing" in out, out


def test_missing_tool_fails_with_one_line(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "python").symlink_to(sys.executable)
    rc, out = run_pytest([STA_TEST], PATH=str(bin_dir))
    assert_one_line_each(rc, out, [STA_TEST], "sta: not found on PATH")


def test_same_tests_pass_with_kit_and_tools():
    rc, out = run_pytest(KIT_TESTS + [STA_TEST])
    assert rc == 0 and "3 passed" in out and "skip" not in out.lower(), out
