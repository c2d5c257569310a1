import math

import numpy as np
import pytest

from skitra import measure, post

F0 = 1.8e9
PERIOD = 1 / F0
TIMES = {"start": 6 * PERIOD, "en_fall": 42.37 * PERIOD, "en_rise": 51.61 * PERIOD,
         "stop": 60 * PERIOD, "end": 60 * PERIOD + 28e-9}


def write_record(folder, idle_before=0.1e-3, idle_after=0.3e-3, peak_p=3.4, peak_n=3.9, vdd_dips=(-0.060, 0.020),
                 vdd_pa_dips=(-0.110, 0.040)):
    t = np.linspace(0, TIMES["end"], 120 * 400 + 1)
    burst = (t >= TIMES["start"]) & (t < TIMES["stop"])
    rfout = np.where(burst, 1.2 * np.sin(2 * math.pi * F0 * t) + 0.03 * np.sin(6 * math.pi * F0 * t), 0.0)
    i_pa = np.where(burst, 0.020, np.where(t < TIMES["start"], idle_before, idle_after))
    i_dd = np.where(burst, 0.015, 0.0)
    dp = 1.2 + np.where(burst, 1.0, 0.0)
    dn = 1.2 + np.where(burst, 1.0, 0.0)
    dp[len(t) // 3] = peak_p
    dn[len(t) // 2] = peak_n
    vdet = np.where(t > TIMES["start"], 0.9, 0.5)
    ref = np.full(t.shape, 0.5)
    msb_p = np.where(burst, 2.0 + np.sin(2 * math.pi * F0 * t), 1.8)
    msb_n = msb_p - 0.5
    # supplies at the macro: a dip at the burst's start, a rise at its stop
    vdd = np.full(t.shape, 1.79)
    vdd_pa = np.full(t.shape, 1.195)
    start, stop = np.searchsorted(t, [TIMES["start"] + 1e-9, TIMES["stop"] + 1e-9])
    vdd[start], vdd[stop] = 1.79 + vdd_dips[0], 1.79 + vdd_dips[1]
    vdd_pa[start], vdd_pa[stop] = 1.195 + vdd_pa_dips[0], 1.195 + vdd_pa_dips[1]
    columns = [rfout, i_pa, i_dd, dp, dn, vdet, ref, msb_p, msb_n, vdd, vdd_pa]
    data = np.column_stack([x for c in columns for x in (t, c)])
    np.savetxt(folder / "driver.txt", data)
    (folder / "times.txt").write_text(" ".join(str(TIMES[k]) for k in ["start", "en_fall", "en_rise", "stop", "end"]))


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDD_PA", "1.2")


def test_driver_figures(tmp_path, supplies):
    write_record(tmp_path)
    f = post.driver_figures(tmp_path)
    p_out = 1.2**2 / 100
    assert f["pout_dbm"] == pytest.approx(10 * math.log10(p_out / 1e-3), abs=0.01)
    assert f["drain_eff_pct"] == pytest.approx(100 * p_out / (1.2 * 0.020), rel=2e-3)
    assert f["h3_dbc"] == pytest.approx(20 * math.log10(0.03 / 1.2), abs=0.05)
    assert f["supply_mw"] == pytest.approx(1.2 * 20 + 1.8 * 15, rel=2e-3)
    assert f["vdet_v"] == pytest.approx(0.9)
    assert f["msb_min_v"] == pytest.approx(0.5, abs=0.01)
    assert f["msb_max_v"] == pytest.approx(3.0, abs=0.01)


def test_drain_peak_either_side(tmp_path, supplies):
    write_record(tmp_path, peak_p=3.4, peak_n=3.9)
    assert post.driver_figures(tmp_path)["vd_peak_v"] == pytest.approx(3.9)
    write_record(tmp_path, peak_p=3.9, peak_n=3.4)
    assert post.driver_figures(tmp_path)["vd_peak_v"] == pytest.approx(3.9)


def test_idle_current_takes_larger_stretch(tmp_path, supplies):
    write_record(tmp_path, idle_before=0.1e-3, idle_after=0.3e-3)
    assert post.driver_figures(tmp_path)["idle_pa_ma"] == pytest.approx(0.3, rel=1e-3)
    write_record(tmp_path, idle_before=0.3e-3, idle_after=0.1e-3)
    assert post.driver_figures(tmp_path)["idle_pa_ma"] == pytest.approx(0.3, rel=1e-3)


def test_supply_excursions_against_idle(tmp_path, supplies):
    write_record(tmp_path, vdd_dips=(-0.060, 0.020), vdd_pa_dips=(-0.110, 0.040))
    f = post.driver_figures(tmp_path)
    assert f["vdd_low_mv"] == pytest.approx(-60, abs=0.01)
    assert f["vdd_high_mv"] == pytest.approx(20, abs=0.01)
    assert f["vdd_exc_mv"] == pytest.approx(60, abs=0.01)
    assert f["vdd_pa_exc_mv"] == pytest.approx(110, abs=0.01)
    write_record(tmp_path, vdd_dips=(-0.020, 0.070), vdd_pa_dips=(-0.040, 0.130))
    f = post.driver_figures(tmp_path)
    assert f["vdd_exc_mv"] == pytest.approx(70, abs=0.01)
    assert f["vdd_pa_exc_mv"] == pytest.approx(130, abs=0.01)
    assert f["vdd_pa_low_mv"] == pytest.approx(-40, abs=0.01)


def test_idle_needs_a_settled_tail(tmp_path, supplies):
    write_record(tmp_path)
    (tmp_path / "times.txt").write_text(" ".join(str(TIMES[k]) for k in ["start", "en_fall", "en_rise", "stop"])
                                        + f" {TIMES['stop'] + 10e-9}")
    with pytest.raises(measure.MeasureError):
        post.driver_figures(tmp_path)


def test_missing_record_fails(tmp_path, supplies):
    with pytest.raises(measure.MeasureError):
        post.driver_figures(tmp_path)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD_PA", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_record(tmp_path)
    with pytest.raises(measure.MeasureError):
        post.driver_figures(tmp_path)


def test_garbled_times_fail(tmp_path, supplies):
    write_record(tmp_path)
    (tmp_path / "times.txt").write_text("1e-9 2e-9")
    with pytest.raises(measure.MeasureError):
        post.driver_figures(tmp_path)


def test_main_exits_on_failure(tmp_path, monkeypatch, supplies):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main(["post", "driver"])
    assert stop.value.code != 0


def write_impedance(path, f, z):
    np.savetxt(path, np.column_stack([f, z.real, f, z.imag]))


def parallel_tank(f, f_res, r, c=1e-12):
    l = 1 / ((2 * math.pi * f_res) ** 2 * c)
    return 1 / (1 / r + 1 / (2j * math.pi * f * l) + 2j * math.pi * f * c)


def test_tank_figures(tmp_path):
    f = np.linspace(1e9, 3e9, 2001)
    write_impedance(tmp_path / "tank_diff.txt", f, parallel_tank(f, 1.75e9, 250.0))
    f_cm = np.linspace(2e9, 6e9, 2001)
    write_impedance(tmp_path / "tank_cm.txt", f_cm, parallel_tank(f_cm, 3.3e9, 100.0))
    figures = post.tank_figures(tmp_path)
    assert figures["fres_ghz"] == pytest.approx(1.75, abs=1e-3)
    assert figures["fres_err_pct"] == pytest.approx(100 * (1.75 / 1.8 - 1), abs=0.05)
    assert figures["zmag_ohm"] == pytest.approx(250.0, rel=1e-3)
    assert figures["fcm_ghz"] == pytest.approx(3.3, abs=1e-3)


def test_tank_figures_above_and_below(tmp_path):
    f = np.linspace(1e9, 3e9, 2001)
    f_cm = np.linspace(2e9, 6e9, 2001)
    write_impedance(tmp_path / "tank_cm.txt", f_cm, parallel_tank(f_cm, 3.3e9, 100.0))
    for f_res in (1.7e9, 1.9e9):
        write_impedance(tmp_path / "tank_diff.txt", f, parallel_tank(f, f_res, 250.0))
        expected = 100 * (f_res / 1.8e9 - 1)
        assert post.tank_figures(tmp_path)["fres_err_pct"] == pytest.approx(expected, abs=0.05)


def test_tank_missing_common_mode_fails(tmp_path):
    f = np.linspace(1e9, 3e9, 2001)
    write_impedance(tmp_path / "tank_diff.txt", f, parallel_tank(f, 1.8e9, 250.0))
    with pytest.raises(measure.MeasureError):
        post.tank_figures(tmp_path)


@pytest.mark.parametrize("freq", [1.71e9, 1.8e9, 1.89e9])
def test_trimmode_figures(tmp_path, freq):
    period = 1 / freq
    t = np.linspace(0, 54 * period, 54 * 200 + 1)
    rfout = 0.17 * np.sin(2 * math.pi * freq * t)
    vdet = np.full(t.shape, 0.43)
    ref = np.full(t.shape, 0.39)
    gates = np.where(t > 10 * period, 0.004, 0.0)
    i_pa = np.full(t.shape, 2.8e-3)
    i_dd = np.where(t > 10 * period, 1.1e-3, 0.0)
    columns = [rfout, vdet, ref, gates, gates, i_pa, i_dd]
    np.savetxt(tmp_path / "trimmode.txt", np.column_stack([x for c in columns for x in (t, c)]))
    (tmp_path / "times.txt").write_text(f"{54 * period} {freq}")
    figures = post.trimmode_figures(tmp_path)
    assert figures["rfout_mv"] == pytest.approx(170, rel=2e-3)
    assert figures["reading_mv"] == pytest.approx(40, rel=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(0.004)
    assert figures["i_pa_ma"] == pytest.approx(2.8)
    assert figures["i_dd_ma"] == pytest.approx(1.1)


def test_trimmode_missing_frequency_fails(tmp_path):
    t = np.linspace(0, 54 * PERIOD, 54 * 200 + 1)
    columns = [np.sin(2 * math.pi * F0 * t)] + [np.zeros(t.shape)] * 6
    np.savetxt(tmp_path / "trimmode.txt", np.column_stack([x for c in columns for x in (t, c)]))
    (tmp_path / "times.txt").write_text(str(54 * PERIOD))
    with pytest.raises(measure.MeasureError):
        post.trimmode_figures(tmp_path)


def write_reference(folder, t_end=20.3 * PERIOD, phase=0.6):
    t = np.linspace(0, t_end, 8001)
    rfout = 1.2 * np.sin(2 * math.pi * F0 * t) + 0.024 * np.sin(6 * math.pi * F0 * t)
    i_pa = np.full(t.shape, 0.024)
    i_dd = np.full(t.shape, 0.026)
    differential = 3.3 * np.cos(2 * math.pi * F0 * t + phase)
    dp = 1.2 + differential / 2
    dn = 1.2 - differential / 2
    columns = [rfout, i_pa, i_dd, dp, dn]
    np.savetxt(folder / "pairref.txt", np.column_stack([x for c in columns for x in (t, c)]))
    (folder / "times.txt").write_text(f"{t_end}\n")
    f = np.linspace(1.5e9, 2.1e9, 121)
    z = 260 / (1 + 1j * 2.7 * (f / 1.75e9 - 1.75e9 / f))
    np.savetxt(folder / "pairref_diff.txt", np.column_stack([f, z.real, f, z.imag]))
    return 260 / (1 + 1j * 2.7 * (F0 / 1.75e9 - 1.75e9 / F0))


def test_reference_figures(tmp_path):
    z = write_reference(tmp_path)
    f = post.pairref_figures(tmp_path)
    assert f["pout_dbm"] == pytest.approx(10 * math.log10(1.2**2 / 100 / 1e-3), abs=0.01)
    assert f["h3_ratio"] == pytest.approx(0.02, rel=1e-3)
    assert f["drain_a"] == pytest.approx(0.024)
    assert f["logic_a"] == pytest.approx(0.026)
    assert f["v1"] == pytest.approx(3.3 * np.exp(0.6j), rel=1e-3)
    assert f["z_ref"] == pytest.approx(z, rel=1e-3)


def test_reference_outside_sweep_fails(tmp_path):
    write_reference(tmp_path)
    with pytest.raises(measure.MeasureError):
        post.impedance_at(tmp_path / "pairref_diff.txt", 2.5e9)


@pytest.mark.parametrize("damage", ["missing", "columns", "times"])
def test_reference_garbled_fails(tmp_path, damage):
    write_reference(tmp_path)
    if damage == "missing":
        (tmp_path / "pairref.txt").unlink()
    elif damage == "columns":
        np.savetxt(tmp_path / "pairref.txt", np.loadtxt(tmp_path / "pairref.txt")[:, :6])
    else:
        (tmp_path / "times.txt").write_text("20e-9 1\n")
    with pytest.raises(measure.MeasureError):
        post.pairref_figures(tmp_path)
