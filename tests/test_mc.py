"""Monte Carlo (cidra.study.mc): the seed makes a sample, the same seed repeats it, the
variation section makes the spread (3 samples of the extracted footless 16-input mux)."""
import math

import pytest

from cidra import cores
from cidra.flow.charlib import Dut
from cidra.study import mc

CELL = "cidra_dmux16"
N = 3
KEYS = ("rise", "fall", "noise", "func_ok", "ung_fail")


def _numbers(res):
    return [tuple(r[k] for k in KEYS) for r in res]


@pytest.fixture(scope="module")
def runs(extracted):
    text, sub, ports = extracted(CELL)
    duts = {CELL: Dut(CELL, text, sub, ports)}
    go = lambda seed, pop: mc.run(duts, N, seed, [pop], jobs=cores(), quiet=True)[(CELL, pop)]
    return {"a": go(7, "local"), "a2": go(7, "local"), "b": go(8, "local"), "nom": go(7, "nominal")}


def test_samples_simulate(runs):
    for name, res in runs.items():
        assert len(res) == N
        for r in res:
            assert not r["errors"], (name, r["errors"])
            assert math.isfinite(r["rise"]) and math.isfinite(r["fall"]) and math.isfinite(r["noise"])
            assert 0.05 < r["rise"] < 2.0 and 0.05 < r["fall"] < 2.0     # ns


def test_same_seed_repeats(runs):
    assert _numbers(runs["a"]) == _numbers(runs["a2"])


def test_other_seed_changes(runs):
    a, b = _numbers(runs["a"]), _numbers(runs["b"])
    assert all(x != y for x, y in zip(a, b))


def test_samples_spread(runs):
    rise = [r["rise"] for r in runs["a"]]
    noise = [r["noise"] for r in runs["a"]]
    assert len(set(rise)) == N and max(rise) - min(rise) > 1e-4          # > 0.1 ps
    assert len(set(noise)) == N


def test_nominal_has_no_spread(runs):
    assert len(set(_numbers(runs["nom"]))) == 1


def test_seeds_reproducible():
    assert mc.sample_seeds(7, 5) == mc.sample_seeds(7, 5)
    assert mc.sample_seeds(7, 5) != mc.sample_seeds(8, 5)
    assert mc.sample_seeds(7, 5)[:3] == mc.sample_seeds(7, 3)
