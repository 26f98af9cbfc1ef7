"""The venvs hold exactly the versions the project was tested with: every installed package is
pinned in constraints*.txt at the installed version, and every pin is installed."""
import re
import subprocess
from pathlib import Path

import pytest

from needs import need_path

ROOT = Path(__file__).resolve().parents[1]


def pins(path):
    out = {}
    for ln in need_path(path, "constraints file").read_text().splitlines():
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        m = re.fullmatch(r"([A-Za-z0-9_.-]+)==([A-Za-z0-9_.+-]+)", ln)
        assert m, f"{path}: {ln!r} is not NAME==VERSION"
        out[m.group(1).lower().replace("_", "-")] = m.group(2)
    return out


def frozen(venv):
    py = need_path(ROOT / "build" / venv / "bin" / "python", f"the {venv} made by make")
    r = subprocess.run([str(py), "-m", "pip", "freeze", "--disable-pip-version-check"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr.strip()[-300:]
    return pins_from_lines(r.stdout.splitlines())


def pins_from_lines(lines):
    out = {}
    for ln in lines:
        if "==" in ln:
            n, v = ln.split("==", 1)
            out[n.strip().lower().replace("_", "-")] = v.strip()
    return out


def compare(pinned, installed):
    """[one line per difference]"""
    d = [f"{n}: installed {installed[n]}, not pinned" for n in sorted(set(installed) - set(pinned))]
    d += [f"{n}: pinned {pinned[n]}, not installed" for n in sorted(set(pinned) - set(installed))]
    d += [f"{n}: pinned {pinned[n]}, installed {installed[n]}" for n in sorted(set(pinned) & set(installed))
          if pinned[n] != installed[n]]
    return d


@pytest.mark.parametrize("venv,constraints", [("venv", "constraints.txt"),
                                              ("lclayout-venv", "constraints-lclayout.txt")])
def test_venv_is_pinned(venv, constraints):
    assert compare(pins(ROOT / constraints), frozen(venv)) == []


def test_compare_sees_each_kind_of_difference():
    p = {"a": "1.0", "b": "2.0"}
    assert compare(p, {"a": "1.0", "b": "2.0"}) == []
    assert compare(p, {"a": "1.0", "b": "2.0", "c": "3"}) == ["c: installed 3, not pinned"]
    assert compare(p, {"a": "1.0"}) == ["b: pinned 2.0, not installed"]
    assert compare(p, {"a": "1.0", "b": "2.0.1"}) == ["b: pinned 2.0, installed 2.0.1"]


def test_python_floor():
    import tomllib
    t = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert t["project"]["requires-python"] == ">=3.11"       # tomllib
