import math

import numpy as np
import pytest

from skitra import model, xfmr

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


# normal mode

VPA = 1.2


def stiff_transformer():
    """Small, lossless primary: the tank's loaded Q is high, so harmonics vanish at the drains."""
    return xfmr.Transformer(lp=0.09e-9, ls=0.026e-9, q=1e9)


def tuned_tank(transformer, extra_g=0.0):
    y = 1 / xfmr.primary_impedance(transformer)
    return model.Tank(-y.imag / (2 * math.pi * model.F0), extra_g)


def lossless_pair(**changes):
    values = {"vdd_pa_v": VPA, "ron_ohm": 0.0, "transition_loss_w": 0.0, "transition_s": 0.0, "lscale": 1.0}
    values.update(changes)
    return model.Pair(**values)


def test_ideal_output_power_and_drain_peak():
    transformer = stiff_transformer()
    rp = 1 / (1 / xfmr.primary_impedance(transformer)).real
    figures = model.normal_mode(lossless_pair(), tuned_tank(transformer), transformer=transformer)
    ideal_w = math.pi**2 * VPA**2 / (2 * rp)
    assert figures.pout_dbm == pytest.approx(10 * math.log10(ideal_w / 1e-3), abs=0.01)
    assert figures.vd_peak_v == pytest.approx(math.pi * VPA, rel=0.01)
    assert figures.drain_eff_pct == pytest.approx(100, abs=0.1)


def test_on_resistance_halves_effective_supply():
    # pi^2 Ron / (2 Rp) = 1 gives Veff = Vpa / 2: a quarter of the power at half the efficiency
    transformer = stiff_transformer()
    rp = 1 / (1 / xfmr.primary_impedance(transformer)).real
    tank = tuned_tank(transformer)
    ideal = model.normal_mode(lossless_pair(), tank, transformer=transformer)
    lossy = model.normal_mode(lossless_pair(ron_ohm=2 * rp / math.pi**2), tank, transformer=transformer)
    assert ideal.pout_dbm - lossy.pout_dbm == pytest.approx(20 * math.log10(2), abs=0.01)
    assert lossy.drain_eff_pct == pytest.approx(50, abs=0.1)
    assert lossy.vd_peak_v == pytest.approx(math.pi * VPA / 2, rel=0.01)


def test_transition_loss_costs_efficiency_not_power():
    transformer = stiff_transformer()
    tank = tuned_tank(transformer)
    ideal = model.normal_mode(lossless_pair(), tank, transformer=transformer)
    lossy = model.normal_mode(lossless_pair(transition_loss_w=ideal.drain_w), tank, transformer=transformer)
    assert lossy.pout_dbm == pytest.approx(ideal.pout_dbm)
    assert lossy.drain_eff_pct == pytest.approx(ideal.drain_eff_pct / 2, rel=1e-6)


def test_third_harmonic_of_known_loaded_q():
    # parallel tank of loaded Q 2.7: V3 / V1 = 1 / (3 sqrt(1 + (Q (3 - 1/3))^2)) for a square current
    transformer = stiff_transformer()
    y = 1 / xfmr.primary_impedance(transformer)
    q = 2.7
    g_total = -y.imag / q
    tank = model.Tank(-y.imag / (2 * math.pi * model.F0), g_total - y.real)
    figures = model.normal_mode(lossless_pair(), tank, transformer=transformer)
    expected = -20 * math.log10(3 * math.sqrt(1 + (q * 8 / 3) ** 2))
    assert figures.h3_dbc == pytest.approx(expected, abs=0.2)


def test_third_harmonic_falls_with_transition():
    transformer = xfmr.Transformer()
    tank = tuned_tank(transformer)
    square = model.normal_mode(lossless_pair(), tank, transformer=transformer)
    rounded = model.normal_mode(lossless_pair(transition_s=1 / (6 * model.F0)), tank, transformer=transformer)
    # sinc(pi/2) / (3 sinc(pi/6)) against 1/3
    assert rounded.h3_dbc - square.h3_dbc == pytest.approx(20 * math.log10(3 * (2 / math.pi) / 3 / 0.95493), abs=0.01)


@pytest.mark.parametrize("order, expected", [(1, 1.0), (3, 0.2222), (5, 0.04)])
def test_current_shape_known_answer(order, expected):
    assert model.current_shape(order, 1 / (6 * model.F0)) == pytest.approx(expected, abs=1e-3)


def clamped_fundamental(phase):
    """|fundamental| of the clamped drains' difference over Veff, in closed form."""
    phi = -abs(phase)
    per_peak = math.hypot((math.pi + phi) * math.cos(phi) - math.sin(phi), (math.pi + phi) * math.sin(phi)) / math.pi
    return per_peak * 2 * math.pi / (1 + math.cos(phi))


@pytest.mark.parametrize("phase", [-math.pi / 6, math.pi / 6, -1.2, 0.4])
def test_clamped_drains_known_fundamental(phase):
    drains = model.drains_at(phase)
    assert abs(drains.harmonics[1]) == pytest.approx(clamped_fundamental(phase), rel=1e-3)
    assert drains.peak == pytest.approx(2 * math.pi / (1 + math.cos(phase)))


def test_tuned_drains_are_a_sine_of_pi_veff():
    drains = model.drains_at(0.0)
    assert abs(drains.harmonics[1]) == pytest.approx(math.pi, rel=1e-6)
    assert abs(drains.harmonics[3]) < 1e-6 and abs(drains.harmonics[5]) < 1e-6


def test_clamped_drains_beyond_quarter_period_fail():
    with pytest.raises(model.ModelError):
        model.drains_at(math.pi / 2)


def detuned_tanks(transformer, degrees=45.0, c_drain=1.5e-12):
    tuned = tuned_tank(transformer)
    rp = 1 / (1 / xfmr.primary_impedance(transformer)).real
    step = math.tan(math.radians(degrees)) / (rp * 2 * math.pi * model.F0)
    return model.Tank(tuned.c_farad - step, 0.0, c_drain), model.Tank(tuned.c_farad + step, 0.0, c_drain), rp


def test_detuning_keeps_the_drains_half_sine():
    # an ideal switch into a tank at 45 degrees either way: the conductance takes |V1|^2 / (2 Rp)
    transformer = stiff_transformer()
    inductive, capacitive, rp = detuned_tanks(transformer)
    expected = 0.5 * (clamped_fundamental(math.pi / 4) * VPA) ** 2 / rp
    for tank in (inductive, capacitive):
        figures = model.normal_mode(lossless_pair(), tank, transformer=transformer)
        assert figures.pout_dbm == pytest.approx(10 * math.log10(expected / 1e-3), abs=0.01)


def test_capacitive_tank_discharges_the_closing_drain():
    transformer = stiff_transformer()
    inductive, capacitive, rp = detuned_tanks(transformer, c_drain=1.5e-12)
    p_out = 0.5 * (clamped_fundamental(math.pi / 4) * VPA) ** 2 / rp
    peak = 2 * math.pi * VPA / (1 + math.cos(math.pi / 4))
    p_closing = 1.5e-12 * (peak * math.sin(math.pi / 4)) ** 2 * model.F0
    inductive_eff = model.normal_mode(lossless_pair(), inductive, transformer=transformer).drain_eff_pct
    capacitive_eff = model.normal_mode(lossless_pair(), capacitive, transformer=transformer).drain_eff_pct
    assert inductive_eff == pytest.approx(100, abs=0.1)
    assert capacitive_eff == pytest.approx(100 * p_out / (p_out + p_closing), abs=0.1)


def test_tank_round_trip():
    transformer = xfmr.Transformer().scaled(1.05)
    z = 255.0 + 12.0j
    tank = model.tank_from_impedance(z, transformer, f_cm=3.36e9)
    assert model.drain_impedance(transformer, tank, model.F0) == pytest.approx(z)
    assert tank.c_farad > 0 and tank.g_siemens > 0
    # each drain meets Lh (1 - kh), 1.306 nH at nominal, at the common-mode resonance
    assert tank.c_drain_farad == pytest.approx(1 / ((2 * math.pi * 3.36e9) ** 2 * 1.306e-9 * 1.05), rel=1e-3)


@pytest.mark.parametrize("z_reference", [266.7 + 0j, 240 - 30j, 250 + 20j])
def test_fit_pair_recovers_parameters(z_reference):
    truth = model.Pair(1.14, 8.4, 3.2e-3, 70e-12, 1.05)
    transformer = truth.transformer
    tank = model.tank_from_impedance(z_reference, transformer)
    point = model.operating_point(truth, tank, transformer)
    h3 = 10 ** (model.normal_mode(truth, tank).h3_dbc / 20)
    fitted = model.fit_pair(1.14, 1.05, z_reference, point.v1, point.current_a + truth.transition_loss_w / 1.14, h3)
    assert fitted.ron_ohm == pytest.approx(truth.ron_ohm, rel=1e-6)
    assert fitted.transition_loss_w == pytest.approx(truth.transition_loss_w, rel=1e-6)
    assert fitted.transition_s == pytest.approx(truth.transition_s, rel=1e-3)


def test_fit_transition_square_reference():
    assert model.fit_transition(0.05, 0.04) == 0.0


@pytest.mark.parametrize("parameters", [
    {"vdd_pa_v": 1.2, "ron_ohm": 7.0, "transition_loss_w": 5e-3, "transition_s": 1e-10},
    {"vdd_pa_v": 1.2, "ron_ohm": 7.0, "transition_loss_w": 5e-3, "transition_s": 1e-10, "lscale": 1.0, "q": 14},
    {"vdd_pa_v": 1.2, "ron_ohm": "seven", "transition_loss_w": 5e-3, "transition_s": 1e-10, "lscale": 1.0},
    {"vdd_pa_v": 1.2, "ron_ohm": float("nan"), "transition_loss_w": 5e-3, "transition_s": 1e-10, "lscale": 1.0},
    {"vdd_pa_v": 1.2, "ron_ohm": -1.0, "transition_loss_w": 5e-3, "transition_s": 1e-10, "lscale": 1.0},
    {"vdd_pa_v": 0.0, "ron_ohm": 7.0, "transition_loss_w": 5e-3, "transition_s": 1e-10, "lscale": 1.0},
    {"vdd_pa_v": 1.2, "ron_ohm": 7.0, "transition_loss_w": -5e-3, "transition_s": 1e-10, "lscale": 1.0},
    {"vdd_pa_v": 1.2, "ron_ohm": 7.0, "transition_loss_w": 5e-3, "transition_s": 200e-12, "lscale": 1.0},
])
def test_garbled_pair_parameters_fail(parameters):
    with pytest.raises(model.ModelError):
        model.pair_from(parameters)


def test_pair_parameters_read():
    pair = model.pair_from({"vdd_pa_v": "1.2", "ron_ohm": 7, "transition_loss_w": 5e-3, "transition_s": 1e-10,
                            "lscale": 0.95})
    assert pair.ron_ohm == 7.0 and pair.lscale == 0.95


def test_detector_output_interpolates_curve():
    assert model.detector_output([4, 8, 12], [0.2, 0.35, 0.6], 10.0) == pytest.approx(0.475)


@pytest.mark.parametrize("power, reading, pout", [
    ([4, 8, 12], [0.2, 0.35, 0.6], 13.0),
    ([4, 8, 12], [0.2, 0.15, 0.6], 10.0),
    ([4], [0.2], 4.0),
])
def test_detector_output_garbled_fails(power, reading, pout):
    with pytest.raises(model.ModelError):
        model.detector_output(power, reading, pout)
