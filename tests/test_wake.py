import math

import numpy as np
import pytest

from skitra import leakage, measure, post

F0 = 1.8e9
VDD = 1.8
T_WAKE, T_READY, T_START, T_WAKE_FALL, T_OFF, T_STOP, T_END = (
    100e-9, 560e-9, 700e-9, 720e-9, 776.3e-9, 790e-9, 1000e-9)


def step(t, at, low, high, rise=1e-9):
    return low + (high - low) * np.clip((t - at) / rise, 0, 1)


def write_wake(folder, dp_peak=3.3, dn_peak=3.6, settle_v=1.3e-3):
    t = np.arange(0, T_END + 1e-12, 20e-12)
    clock = np.where(((t - 10e-9) % (1 / 38.4e6) < 0.5 / 38.4e6) & (t >= 10e-9), VDD, 0.0)
    burst = (t >= T_START) & (t < T_STOP)
    waves = {
        "rfout": np.where(burst, np.sin(2 * math.pi * F0 * t), 0.0),
        "i_pa": np.where(t > 890e-9, 0.1e-6, np.where(burst, 20e-3, 0.0)),
        "i_dd": np.where(t > 890e-9, 0.5e-6, np.where(t > 200e-9, 0.44e-3, 0.0)),
        "dp": np.where(np.isclose(t, 750e-9, atol=1e-11), dp_peak, 1.2),
        "dn": np.where(np.isclose(t, 760e-9, atol=1e-11), dn_peak, 1.2),
        "vdet_ref": step(t, T_READY, 0.4, 0.4 + settle_v, 10e-9),
        "ref_clk": clock,
        "wake": step(t, T_WAKE, 0, VDD) - step(t, T_WAKE_FALL, 0, VDD),
        "bias_on": step(t, 170e-9, 0, VDD) - step(t, T_OFF + 0.2e-9, 0, VDD),
        "drive_on": step(t, T_READY - 2e-9, 0, VDD) - step(t, T_OFF - 0.5e-9, 0, VDD),
        "ready": step(t, T_READY - 0.5e-9, 0, VDD) - step(t, T_OFF, 0, VDD),
    }
    columns = []
    for name in post.WAKE_SIGNALS:
        columns += [t, waves[name]]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))
    (folder / "times.txt").write_text(f"{T_WAKE} {T_START} {T_WAKE_FALL} {T_STOP} {T_END}\n")


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(leakage, "sequencer_leakage", lambda process, temp, vdd, folder: (0.2e-6, leakage.Path("x.lib")))


def test_wake_figures_known_answers(tmp_path, corner):
    write_wake(tmp_path)
    figures = post.wake_figures(tmp_path)
    assert figures["wake_us"] == pytest.approx(0.4595, abs=2e-3)
    assert figures["wake_edges"] == 18
    assert figures["settle_mv"] == pytest.approx(1.3, rel=0.02)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert figures["vd_peak_v"] == pytest.approx(3.6)
    assert figures["standby_ma"] == pytest.approx(0.44)
    assert figures["pd_sim_ua"] == pytest.approx(0.6)
    assert figures["pd_ua"] == pytest.approx(0.8)
    assert figures["off_after_wake_ns"] == pytest.approx(56.3, abs=0.1)


def test_drain_peak_either_side(tmp_path, corner):
    write_wake(tmp_path, dp_peak=3.9, dn_peak=3.2)
    assert post.wake_figures(tmp_path)["vd_peak_v"] == pytest.approx(3.9)


def test_settle_is_a_magnitude(tmp_path, corner):
    write_wake(tmp_path, settle_v=-0.7e-3)
    assert post.wake_figures(tmp_path)["settle_mv"] == pytest.approx(0.7, rel=0.02)


def test_missing_or_garbled_record_fails(tmp_path, corner):
    with pytest.raises(measure.MeasureError):
        post.wake_figures(tmp_path)
    write_wake(tmp_path)
    (tmp_path / "times.txt").write_text("1 2 3\n")
    with pytest.raises(measure.MeasureError):
        post.wake_figures(tmp_path)


def test_ready_never_rising_fails(tmp_path, corner):
    write_wake(tmp_path)
    data = np.loadtxt(tmp_path / "wake.txt")
    data[:, 2 * post.WAKE_SIGNALS.index("ready") + 1] = 0
    np.savetxt(tmp_path / "wake.txt", data)
    with pytest.raises(measure.MeasureError):
        post.wake_figures(tmp_path)


def test_corner_must_be_set(tmp_path, monkeypatch):
    write_wake(tmp_path)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(measure.MeasureError):
        post.wake_figures(tmp_path)


def test_pd_figures(tmp_path, corner):
    t = np.linspace(0, 300e-9, 301)
    i_pa = np.full_like(t, 0.05e-6)
    i_dd = np.where(t < 150e-9, 5e-6, 0.3e-6)
    i_en = np.full_like(t, -18e-6)
    i_pa_open = np.full_like(t, 0.02e-6)
    i_dd_open = np.where(t < 150e-9, 9e-6, 0.08e-6)
    np.savetxt(tmp_path / "pd.txt", np.column_stack([t, i_pa, t, i_dd, t, i_en, t, i_pa_open, t, i_dd_open]))
    figures = post.pd_figures(tmp_path)
    assert figures["pd_sim_ua"] == pytest.approx(0.35)
    assert figures["pd_dd_ua"] == pytest.approx(0.3)
    assert figures["pd_pa_ua"] == pytest.approx(0.05)
    assert figures["en_pin_ua"] == pytest.approx(18)
    assert figures["pd_open_ua"] == pytest.approx(0.1)
    assert "Liberty estimate" in figures["note"] and "x.lib" in figures["note"]
    assert figures["pd_ua"] == pytest.approx(0.55)


def test_pd_takes_the_die_with_open_enables_when_larger(tmp_path, corner):
    t = np.linspace(0, 300e-9, 301)
    low = np.full_like(t, 0.05e-6)
    high = np.full_like(t, 2.95e-6)
    columns = [low, low, np.zeros_like(t), low, high]
    np.savetxt(tmp_path / "pd.txt", np.column_stack([x for c in columns for x in (t, c)]))
    figures = post.pd_figures(tmp_path)
    assert figures["pd_open_ua"] == pytest.approx(3.0)
    assert figures["pd_ua"] == pytest.approx(3.0)


def test_pd_needs_every_column(tmp_path, corner):
    with pytest.raises(measure.MeasureError):
        post.pd_figures(tmp_path)
    t = np.linspace(0, 300e-9, 301)
    np.savetxt(tmp_path / "pd.txt", np.column_stack([t, t, t, t]))
    with pytest.raises(measure.MeasureError):
        post.pd_figures(tmp_path)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * math.pi * t / 2)
    assert measure.crossings(t, v, 0.5) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-3)
    assert measure.first_crossing(t, v, 0.5, t_start=1.0) == pytest.approx(2 + 1 / 6, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(t, v, 1.5)


def test_wake_plot_from_record(tmp_path):
    from skitra import plots
    write_wake(tmp_path)
    plots.wake(tmp_path, "a test", tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 1000
    (tmp_path / "wake.txt").write_text("0 1\n")
    with pytest.raises(measure.MeasureError):
        plots.wake(tmp_path, "a test", tmp_path / "bad.png")
    assert not (tmp_path / "bad.png").exists()
