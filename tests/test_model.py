import math

import numpy as np
import pytest

from skitra import model

F = np.linspace(1.0e9, 3.0e9, 2001)


def parallel_tank(f, f_res, r=250.0, q=2.7):
    """Parallel RLC seen as a transimpedance, resonant at f_res."""
    return r / (1 + 1j * q * (f / f_res - f_res / f))


def resonances(codes, code_at_f0, step=0.031):
    """1/f^2 linear in code, passing 1.8 GHz at code_at_f0."""
    return 1.8e9 / np.sqrt(1 + (np.asarray(codes, float) - code_at_f0) * step)


def test_injector_fundamental_is_two_over_pi():
    assert model.injector_fundamental(3e-3) == pytest.approx(2 * 3e-3 / math.pi)


@pytest.mark.parametrize("tail", [0.0, -1e-3, float("nan")])
def test_injector_without_current_fails(tail):
    with pytest.raises(model.ModelError):
        model.injector_fundamental(tail)


def test_rfout_power_known_answer():
    # 100 ohm at a drive of 1 mA peak gives 0.1 V peak, -10 dBm into 50 ohm
    assert model.rfout_power_dbm(100 + 0j, math.pi / 2 * 1e-3) == pytest.approx(-10.0, abs=1e-9)


def test_transimpedance_interpolated_and_bounded():
    zt = parallel_tank(F, 1.8e9)
    assert model.transimpedance_at(F, zt, 1.8e9) == pytest.approx(250.0, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.transimpedance_at(F, zt, 3.5e9)


def test_detector_reading_inside_curve_only():
    curve = (np.array([0.01, 0.1, 0.5]), np.array([-12.0, 0.0, 12.0]))
    assert model.detector_reading(curve, 6.0) == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        model.detector_reading(curve, -13.0)
    with pytest.raises(model.ModelError):
        model.detector_reading(curve, 12.5)


def record_for(code_at_balance, tail=2.8e-3):
    # a symmetric tank reads equal at 1.71 and 1.89 GHz when it resonates at their geometric mean
    balance = math.sqrt(1.71e9 * 1.89e9)
    fres = resonances(range(16), code_at_balance) * balance / 1.8e9
    tank = {code: (F, 60 * parallel_tank(F, fres[code]) / 250) for code in range(16)}
    curve = (np.array([0.001, 0.02, 0.2, 0.7]), np.array([-25.0, -10.0, 0.0, 13.0]))
    return model.trim_record(tank, tail, curve, 0.38)


@pytest.mark.parametrize("balance", [2.4, 7.5, 12.6])
def test_record_balances_where_tank_resonates_between_frequencies(balance):
    rows = record_for(balance)
    assert len(rows) == 32
    readings = {(code, freq): vdet - ref for code, freq, vdet, ref in rows}
    difference = np.array([readings[(c, 1.71e9)] - readings[(c, 1.89e9)] for c in range(16)])
    below, above = int(math.floor(balance)), int(math.ceil(balance + 1e-9))
    assert difference[below] < 0 < difference[above]
    assert np.all(np.diff(np.sign(difference)) >= 0)


def test_record_needs_every_code():
    tank = {code: (F, parallel_tank(F, 1.8e9)) for code in range(15)}
    curve = (np.array([0.001, 0.7]), np.array([-25.0, 13.0]))
    with pytest.raises(model.ModelError):
        model.trim_record(tank, 2.8e-3, curve, 0.38)


def test_write_record_header(tmp_path):
    path = tmp_path / "record.csv"
    model.write_record(record_for(7.0), path)
    lines = path.read_text().splitlines()
    assert lines[0] == "code,freq_hz,vdet_v,vdet_ref_v"
    assert len(lines) == 33


@pytest.mark.parametrize("code_at_f0", [-0.4, 3.3, 7.0, 12.8])
def test_zero_phase_code_known_answer(code_at_f0):
    codes = np.arange(16)
    assert model.zero_phase_code(codes, resonances(codes, code_at_f0)) == pytest.approx(code_at_f0, abs=1e-9)


def test_zero_phase_code_rising_resonance_fails():
    codes = np.arange(16)
    with pytest.raises(model.ModelError):
        model.zero_phase_code(codes, resonances(codes, 7.0)[::-1])


def test_step_known_answer_and_sign():
    codes = np.arange(16)
    assert model.step_inv_f2(codes, resonances(codes, 7.0, 0.031)) == pytest.approx(0.031, rel=1e-9)
    assert model.step_inv_f2(codes, resonances(codes, 7.0, 0.031)[::-1]) == pytest.approx(-0.031, rel=1e-9)
