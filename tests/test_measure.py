import math

import numpy as np
import pytest

from skitra import measure
from skitra.xfmr import Transformer, drain_load, tank_impedance

F0 = 1.8e9


def sine_record(amplitude=1.0, h3=0.0, offset=0.0, cycles=20, points=200, jitter=True):
    period = 1 / F0
    t = np.linspace(0, cycles * period, cycles * points + 1)
    if jitter:
        rng = np.random.default_rng(7)
        t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * period / points
    v = offset + amplitude * np.sin(2 * math.pi * F0 * t) + h3 * np.sin(6 * math.pi * F0 * t)
    return t, v


def test_fundamental_amplitude():
    t, v = sine_record(amplitude=1.3, offset=0.7)
    a1 = measure.harmonic(t, v, F0, 1, t[-1])
    assert abs(a1) == pytest.approx(1.3, rel=1e-3)


def test_third_harmonic_dbc():
    t, v = sine_record(amplitude=1.0, h3=0.05)
    a1 = measure.harmonic(t, v, F0, 1, t[-1])
    a3 = measure.harmonic(t, v, F0, 3, t[-1])
    assert measure.dbc(a3, a1) == pytest.approx(20 * math.log10(0.05), abs=0.05)


def test_window_uses_last_cycles():
    t, v = sine_record(amplitude=1.0)
    v = np.where(t < 10 / F0, 0.5 * v, v)
    assert abs(measure.harmonic(t, v, F0, 1, t[-1], cycles=10)) == pytest.approx(1.0, rel=2e-3)
    assert abs(measure.harmonic(t, v, F0, 1, 10 / F0, cycles=10)) == pytest.approx(0.5, rel=2e-3)


def test_window_outside_record_fails():
    t, v = sine_record(cycles=5)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(t, v, F0, 1, t[-1], cycles=10)


def test_load_power_and_dbm():
    assert measure.load_power(1.0, 50) == pytest.approx(0.01)
    assert measure.dbm(measure.load_power(1.0, 50)) == pytest.approx(10.0)
    assert measure.dbm(1e-3) == pytest.approx(0.0)


def test_dbm_rejects_zero():
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


def test_drain_efficiency():
    assert measure.drain_efficiency(0.01, 0.025) == pytest.approx(40.0)
    with pytest.raises(measure.MeasureError):
        measure.drain_efficiency(0.01, -0.025)


def test_average_over_window():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 0.0, 0.02)
    assert measure.average(t, i, 6e-9, 10e-9) == pytest.approx(0.02)
    assert measure.average(t, i, 0.0, 4e-9) == pytest.approx(0.0)


def test_peak_either_end():
    t = np.linspace(0, 1, 11)
    rising = np.arange(11.0)
    assert measure.peak(t, rising) == 10.0
    assert measure.peak(t, rising[::-1]) == 10.0
    assert measure.trough(t, rising) == 0.0
    assert measure.trough(t, rising[::-1]) == 0.0


def test_peak_window():
    t = np.linspace(0, 1, 11)
    v = np.array([0, 9, 0, 0, 0, 0, 0, 3, 0, 0, 0.0])
    assert measure.peak(t, v) == 9
    assert measure.peak(t, v, t_start=0.5) == 3


def lumped_tank():
    t = Transformer()
    _, c_tank = drain_load(t)
    f = np.linspace(1.5e9, 2.2e9, 701)
    z = np.array([tank_impedance(t, c_tank, x) for x in f])
    return f, z


def test_tank_zero_phase_and_peak():
    f, z = lumped_tank()
    assert measure.zero_phase(f, z) == pytest.approx(1.800e9, rel=2e-4)
    assert measure.magnitude_peak(f, z) == pytest.approx(1.830e9, rel=5e-4)


def test_zero_phase_sign():
    f = np.linspace(1e9, 3e9, 201)
    inductive_below = 1 / (1 / 100 + 1 / (2j * math.pi * f * 5e-9) + 2j * math.pi * f * 1.4e-12)
    f_res = 1 / (2 * math.pi * math.sqrt(5e-9 * 1.4e-12))
    assert measure.zero_phase(f, inductive_below) == pytest.approx(f_res, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.zero_phase(f, np.conj(inductive_below))


def two_tanks(f, first, second):
    def tank(f_res, r):
        c = 2e-12
        l = 1 / ((2 * math.pi * f_res) ** 2 * c)
        return 1 / (1 / r + 1 / (2j * math.pi * f * l) + 2j * math.pi * f * c)
    return tank(*first) + tank(*second)


def test_zero_phase_picks_larger_resonance_in_both_orders():
    f = np.linspace(0.5e9, 5e9, 4001)
    z = two_tanks(f, (1.8e9, 400.0), (3.6e9, 200.0))
    assert measure.zero_phase(f, z) == pytest.approx(1.8e9, rel=1e-2)
    z = two_tanks(f, (1.8e9, 200.0), (3.6e9, 400.0))
    assert measure.zero_phase(f, z) == pytest.approx(3.6e9, rel=1e-2)


def test_zero_phase_near():
    f = np.linspace(0.5e9, 5e9, 4001)
    z = two_tanks(f, (1.8e9, 200.0), (3.6e9, 400.0))
    assert measure.zero_phase(f, z, near=1.8e9) == pytest.approx(1.8e9, rel=1e-2)


def test_garbled_input_fails():
    f, z = lumped_tank()
    with pytest.raises(measure.MeasureError):
        measure.zero_phase(f[::-1], z[::-1])
    with pytest.raises(measure.MeasureError):
        measure.zero_phase(f[:-1], z)
    bad = z.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.zero_phase(f, bad)
    with pytest.raises(measure.MeasureError):
        measure.harmonic([0.0, 1e-9], [0.0, 1.0], F0, 1, 1e-9)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    t, columns = measure.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [5, 6, 7]
    assert t[-1] == 2e-9


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0 5\n1e-9 2 2e-9 6\n2e-9 3 3e-9 7\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_excursion_signed_against_reference():
    t = np.linspace(0, 1e-9, 101)
    v = 1.2 + 0.05 * np.sin(2 * np.pi * 3e9 * t)
    low, high = measure.excursion(t, v - 0.03 * (t > 0.5e-9), 1.2)
    assert low == pytest.approx(-0.08, abs=2e-3)
    assert high == pytest.approx(0.05, abs=2e-3)


def test_excursion_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.excursion(t, np.full(10, 1.0), 1.0)
    with pytest.raises(measure.MeasureError):
        measure.excursion(t, np.full(11, 1.0), float("nan"))
