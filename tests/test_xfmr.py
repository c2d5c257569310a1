import math

import pytest

from skitra.xfmr import Transformer, best_ratio, drain_load, efficiency, reflected_load


def test_maximum_efficiency():
    x = best_ratio(0.756, 14)
    assert efficiency(x, 0.756, 14) == pytest.approx(0.828, abs=0.0005)
    assert x == pytest.approx(1.32, abs=0.01)


def test_efficiency_at_design_point():
    assert efficiency(0.59, 0.756, 14) == pytest.approx(0.786, abs=0.0005)


def test_efficiency_falls_either_side():
    best = efficiency(1.32, 0.756, 14)
    assert efficiency(0.66, 0.756, 14) < best
    assert efficiency(2.64, 0.756, 14) < best


def test_lower_q_costs_efficiency():
    assert efficiency(0.59, 0.756, 7) < efficiency(0.59, 0.756, 14) - 0.05


def test_design_point_matches_primary():
    t = Transformer()
    x = t.omega * t.lp / (50 / t.n**2)
    assert x == pytest.approx(0.59, abs=0.005)


def test_winding_resistances():
    t = Transformer()
    assert t.rp == pytest.approx(7.27, abs=0.01)
    assert t.rs == pytest.approx(2.10, abs=0.01)


def test_reflected_load():
    assert reflected_load(Transformer()) == pytest.approx(103, abs=0.5)


def test_drain_load():
    rp, cp = drain_load(Transformer())
    assert rp == pytest.approx(271, abs=1)
    assert cp == pytest.approx(0.888e-12, abs=0.002e-12)


def test_drain_load_over_lscale():
    slow = drain_load(Transformer().scaled(1.05))
    fast = drain_load(Transformer().scaled(0.95))
    assert slow[0] == pytest.approx(275, abs=1)
    assert fast[0] == pytest.approx(267, abs=1)
    assert slow[1] < fast[1]


def test_resonance_of_design_tank():
    t = Transformer()
    _, cp = drain_load(t)
    ideal = 1 / (2 * math.pi * math.sqrt(t.lp * cp))
    assert ideal < 1.8e9
