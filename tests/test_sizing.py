"""Issue 3: the FSCL sizing in tech/sizing.toml, proved by an ngspice DC run at tt.

Runs two ngspice processes in parallel (the sized gate and a copy damaged to beta = 1), ~15 s.
"""
import copy
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "sizing"))
import fscl  # noqa: E402
import spice  # noqa: E402

BUILD = ROOT / "build" / "sizing" / "test"


@pytest.fixture(scope="module")
def sizing():
    with open(ROOT / "tech" / "sizing.toml", "rb") as fh:
        return tomllib.load(fh)


@pytest.fixture(scope="module")
def runs(sizing):
    bad = copy.deepcopy(sizing)
    bad["fscl"]["nf_pair"] = bad["fscl"]["nf_load"]          # beta = 1
    jobs = {"good": (sizing, fscl.start(sizing, "tt", "test_good", BUILD)),
            "beta1": (bad, fscl.start(bad, "tt", "test_beta1", BUILD))}
    return {k: fscl.results(sz, n, p, BUILD) for k, (sz, (n, p)) in jobs.items()}


def test_sizes_follow_method(sizing):
    f, d = sizing["fscl"], sizing["design"]
    assert fscl.wl(f, "pair") / fscl.wl(f, "load") == pytest.approx(d["beta"])
    assert f["i2_ua"] == pytest.approx(d["alpha"] * f["i1_ua"])
    assert f["l_tail"] > f["l_pair"] and f["l_src"] > 0.15
    for sec in ("fscl", "bias", "cvsl", "dsll", "vref"):
        for k, v in sizing[sec].items():
            if k[:2] in ("w_", "l_"):
                assert abs(v / 0.005 - round(v / 0.005)) < 1e-6, (sec, k, v)
                assert v >= (0.42 if k[0] == "w" else 0.15), (sec, k, v)


def test_swing_within_10pct(runs, sizing):
    target = sizing["design"]["swing_target"]
    assert abs(runs["good"]["swing"] - target) <= 0.10 * target, runs["good"]["swing"]


def test_inequality_3_9(runs):
    r = runs["good"]
    assert r["ineq_lo"] < r["ineq_chord"] < r["ineq_hi"], (r["ineq_lo"], r["ineq_chord"], r["ineq_hi"])


def test_alpha_in_gate(runs):
    r = runs["good"]
    for a in (r["alpha_q"], r["alpha_qb"]):
        assert 1.15 <= a <= 1.25, (r["alpha_q"], r["alpha_qb"])


def test_tail_saturated(runs):
    assert runs["good"]["tail_margin"] > 0, runs["good"]["tail_margin"]


def test_noise_margins_positive(runs):
    r = runs["good"]
    assert r["nm_ok"], (r["vtc"], r["ineq_chord"])
    assert r["vtc"]["nm_h"] > 0 and r["vtc"]["nm_l"] > 0


def test_noise_margin_check_rejects_beta_1(runs):
    r = runs["beta1"]
    assert r["beta"] == pytest.approx(1.0)
    assert not r["nm_ok"]
    v = r["vtc"]   # the DC sweep alone must also reject it (no unity-gain points, or NM <= 0)
    assert v["nm_l"] is None or v["nm_h"] is None or min(v["nm_l"], v["nm_h"]) <= 0, v
    assert not (r["ineq_lo"] < r["ineq_chord"] < r["ineq_hi"])
