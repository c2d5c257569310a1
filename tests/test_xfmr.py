import math

import pytest

from skitra.xfmr import (Transformer, best_ratio, drain_load, efficiency, load_voltage_ratio, network_efficiency,
                         primary_impedance, reflected_load)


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


def test_network_efficiency_of_design():
    # 74 % for the network without secondary tuning
    assert network_efficiency(Transformer()) == pytest.approx(0.743, abs=0.001)


def test_load_voltage_against_coupled_windings():
    t = Transformer().scaled(1.05)
    for f in (1.8e9, 5.4e9):
        omega = 2 * math.pi * f
        mutual = t.k * math.sqrt(t.lp * t.ls)
        # primary at 1 V, secondary loop closed through rs and the load
        matrix = [[t.rp + 1j * omega * t.lp, 1j * omega * mutual], [1j * omega * mutual, t.rs + 50 + 1j * omega * t.ls]]
        determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
        secondary = -matrix[1][0] / determinant
        assert abs(load_voltage_ratio(t, f)) == pytest.approx(abs(secondary * 50), rel=1e-9)
        assert 1 / primary_impedance(t, f) == pytest.approx(matrix[1][1] / determinant, rel=1e-9)
