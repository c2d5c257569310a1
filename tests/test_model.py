import math

import numpy as np
import pytest

from skitra import model

F = np.linspace(1.0e9, 10.0e9, 9001)
PHASE = 2 * math.pi * np.arange(4096) / 4096


def parallel_tank(f, f_res, r=250.0, q=2.7):
    """Parallel RLC seen as a transimpedance, resonant at f_res."""
    return r / (1 + 1j * q * (f / f_res - f_res / f))


def resonances(codes, code_at_f0, step=0.031):
    """1/f^2 linear in code, passing 1.8 GHz at code_at_f0."""
    return 1.8e9 / np.sqrt(1 + (np.asarray(codes, float) - code_at_f0) * step)


@pytest.mark.parametrize("order, expected", [(1, 2 / math.pi), (3, 2 / (3 * math.pi)), (2, 0.0)])
def test_injector_harmonics_of_square_wave(order, expected):
    assert model.injector_harmonic(3e-3, order) == pytest.approx(3e-3 * expected)


@pytest.mark.parametrize("tail", [0.0, -1e-3, float("nan")])
def test_injector_without_current_fails(tail):
    with pytest.raises(model.ModelError):
        model.injector_harmonic(tail, 1)


def test_waveform_of_flat_transimpedance():
    # 100 ohm at every harmonic: 100 * 2I/pi of fundamental, odd symmetry, flattened top
    wave = model.rfout_waveform(lambda f: 100 + 0j, 1.8e9, math.pi / 2 * 1e-3)
    phase = 2 * math.pi * np.arange(wave.size) / wave.size
    assert 2 * np.mean(wave * np.sin(phase)) == pytest.approx(0.1, rel=1e-9)
    assert wave.max() == pytest.approx(-wave.min())
    assert np.argmax(wave) != wave.size // 4


def test_waveform_keeps_the_phase_of_the_transfer():
    # an inductive transfer leads by 90 degrees, so the sine drive peaks at phase zero
    wave = model.rfout_waveform(lambda f: 100j if f < 2e9 else 0j, 1.8e9, math.pi / 2 * 1e-3)
    assert np.argmax(wave) == 0
    assert wave.max() == pytest.approx(0.1, rel=1e-9)


def test_transimpedance_interpolated_and_bounded():
    zt = parallel_tank(F, 1.8e9)
    assert model.transimpedance_at(F, zt, 1.8e9) == pytest.approx(250.0, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.transimpedance_at(F, zt, 10.5e9)


def sine_levels(rectifier):
    amplitudes = np.array([0.04, 0.079, 0.125, 0.199, 0.315, 0.45, 0.8])
    return amplitudes, rectifier.sine_reading(amplitudes)


@pytest.mark.parametrize("offset", [0.0, 0.005, -0.005])
def test_rectifier_fit_recovers_its_law(offset):
    fitted = model.fit_rectifier(*sine_levels(model.Rectifier(0.0372, 0.0685, offset)))
    assert fitted.vx_v == pytest.approx(0.0685, abs=0.0006)
    assert fitted.gain_v == pytest.approx(0.0372, rel=0.02)
    assert fitted.offset_v == pytest.approx(offset, abs=2e-4)


def test_rectifier_reads_sine_as_bessel_law():
    law = model.Rectifier(0.04, 0.07)
    assert law.reading(0.2 * np.sin(PHASE)) == pytest.approx(law.sine_reading(0.2), rel=1e-6)
    assert law.sine_reading(0.2) == pytest.approx(0.04 * math.log(np.i0(0.2 / 0.07)), rel=1e-9)


def test_rectifier_weighs_peaks():
    # a third harmonic that sharpens the peak reads higher than one that flattens it
    law = model.Rectifier(0.04, 0.07)
    peaky = 0.2 * np.sin(PHASE) - 0.02 * np.sin(3 * PHASE)
    flat = 0.2 * np.sin(PHASE) + 0.02 * np.sin(3 * PHASE)
    assert law.reading(peaky) > law.sine_reading(0.2) > law.reading(flat)


@pytest.mark.parametrize("levels", [
    (np.array([0.05, 0.1, 0.2]), np.array([0.003, 0.01, 0.03])),
    (np.array([0.05, 0.1, 0.2, 0.3]), np.array([0.003, 0.01, 0.009, 0.05])),
    (np.array([0.05, 0.1, 0.2, np.nan]), np.array([0.003, 0.01, 0.03, 0.05])),
])
def test_rectifier_fit_garbled_levels_fail(levels):
    with pytest.raises(model.ModelError):
        model.fit_rectifier(*levels)


def record_for(code_at_balance, tail=2.8e-3):
    # a symmetric tank reads equal at 1.71 and 1.89 GHz when it resonates at their geometric mean
    balance = math.sqrt(1.71e9 * 1.89e9)
    fres = resonances(range(16), code_at_balance) * balance / 1.8e9
    tank = {code: (F, 60 * parallel_tank(F, fres[code], q=8) / 250) for code in range(16)}
    return model.trim_record(tank, tail, model.Rectifier(0.04, 0.07), 0.38)


@pytest.mark.parametrize("balance", [2.4, 7.5, 12.6])
def test_record_balances_where_tank_resonates_between_frequencies(balance):
    rows = record_for(balance)
    assert len(rows) == 32
    readings = {(code, freq): vdet - ref for code, freq, vdet, ref in rows}
    difference = np.array([readings[(c, 1.71e9)] - readings[(c, 1.89e9)] for c in range(16)])
    below, above = int(math.floor(balance)), int(math.ceil(balance))
    assert difference[below] < 0 < difference[above]
    assert np.count_nonzero(np.diff(np.sign(difference))) == 1


def test_record_needs_every_code():
    tank = {code: (F, parallel_tank(F, 1.8e9)) for code in range(15)}
    with pytest.raises(model.ModelError):
        model.trim_record(tank, 2.8e-3, model.Rectifier(0.04, 0.07), 0.38)


def test_write_record_header(tmp_path):
    path = tmp_path / "record.csv"
    model.write_record(record_for(7.5), path)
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
