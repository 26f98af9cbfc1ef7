"""Issue 3: the FSCL sizing in tech/sizing.toml, proved by an ngspice DC run at tt.

Runs four ngspice processes in parallel (the sized gate at tt and ss, a copy damaged to beta = 1,
the bias cell's power-on transient), ~30 s on 2 cores.
"""
import copy
import sys
import tomllib
from pathlib import Path

import pytest

from needs import need_ngspice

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
    need_ngspice()
    bad = copy.deepcopy(sizing)
    bad["fscl"]["nf_pair"] = bad["fscl"]["nf_load"]          # beta = 1
    bad["fscl"]["w_pair"] = bad["fscl"]["w_load"]
    jobs = {"good": (sizing, fscl.start(sizing, "tt", "test_good", BUILD)),
            "ss": (sizing, fscl.start(sizing, "ss", "test_good", BUILD)),
            "beta1": (bad, fscl.start(bad, "tt", "test_beta1", BUILD))}
    su = fscl.start_startup(sizing, "tt", "test_startup", BUILD)
    out = {k: fscl.results(sz, n, p, BUILD) for k, (sz, (n, p)) in jobs.items()}
    out["startup"] = fscl.startup_results(*su, BUILD)
    return out


def test_sizes_follow_method(sizing):
    f, d = sizing["fscl"], sizing["design"]
    assert fscl.wl(f, "pair") / fscl.wl(f, "load") == pytest.approx(d["beta"])
    assert f["i2_ua"] == pytest.approx(d["alpha"] * f["i1_ua"])
    assert f["l_pair"] == f["l_load"] and f["w_pair"] * f["nf_pair"] == pytest.approx(d["beta"] * f["w_load"] * f["nf_load"])
    assert f["l_tail"] > 0.15 and f["l_src"] > 0.15     # longer L in the mirrors
    pmos = {("fscl", "src"), ("bias", "pref"), ("bias", "psr"), ("cvsl", "pu"), ("dsll", "pu"),
            ("vref", "div"), ("vref", "src")}
    n = 0
    for sec in ("fscl", "bias", "cvsl", "dsll", "vref"):
        for k, v in sizing[sec].items():
            if k[:2] in ("w_", "l_"):
                assert abs(v / 0.005 - round(v / 0.005)) < 1e-6, (sec, k, v)
                assert v >= (0.42 if k[0] == "w" else 0.15), (sec, k, v)
            if k[:2] == "w_":   # template: per-finger diffusion height
                n += 1
                assert v <= (1.0 if (sec, k[2:]) in pmos else 0.74), (sec, k, v)
                assert isinstance(sizing[sec]["nf_" + k[2:]], int) and sizing[sec]["nf_" + k[2:]] >= 1
    assert n >= 18


def test_fingers_and_current_budget(sizing, runs):
    f = sizing["fscl"]
    assert 2 * f["nf_pair"] + 2 * f["nf_load"] + f["nf_tail"] + 2 * f["nf_src"] <= 12
    for k in ("good", "ss"):
        assert runs[k]["i_gate"] < 40e-6, runs[k]["i_gate"]


def test_swing_within_10pct(runs, sizing):
    target = sizing["design"]["swing_target"]
    assert abs(runs["good"]["swing"] - target) <= 0.10 * target, runs["good"]["swing"]


def test_inequality_3_9(runs):
    r = runs["good"]
    assert r["ineq_lo"] < r["ineq_chord"] < r["ineq_hi"], (r["ineq_lo"], r["ineq_chord"], r["ineq_hi"])


@pytest.mark.parametrize("corner", ["good", "ss"])
def test_alpha_in_gate(runs, corner):
    r = runs[corner]
    for a in (r["alpha_q"], r["alpha_qb"]):
        assert 1.15 <= a <= 1.25, (corner, r["alpha_q"], r["alpha_qb"])


@pytest.mark.parametrize("corner", ["good", "ss"])
def test_tail_saturated(runs, corner):
    # driven by a previous gate's levels (X0 -> X1); at least 50 mV past VDSAT
    assert runs[corner]["tail_margin"] > 0.05, runs[corner]["tail_margin"]
    assert runs[corner]["src_margin"] > 0, runs[corner]["src_margin"]


def test_bias_cell_starts_up(runs):
    su, r = runs["startup"], runs["good"]
    assert su["vbp_end"] == pytest.approx(r["meas"]["vbp"], abs=0.01), (su, r["meas"]["vbp"])
    assert abs(r["meas"]["isu"]) < 10e-9      # start-up device off when running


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
