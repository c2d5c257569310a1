import numpy as np
import pytest

from skitra import sweep, tester

F0 = 1.8e9


def write_printout(path, zero_phase=6.4, step=0.03, crossing=6.8, codes=range(16), freqs=tester.FREQS,
                   reverse=False):
    trim, tank = [], []
    for code in codes:
        high = 0.030 - 0.5e-3 * code
        readings = {tester.FREQS[0]: high + 2e-3 * (code - crossing), tester.FREQS[1]: high}
        for freq in freqs:
            trim.append(f"trimmode tt code={code}.0 freq={freq:.1f}: rfout_mv=150, "
                        f"vdet_v={0.387 + readings.get(freq, high):.6f}, vdet_ref_v=0.387, reading_mv={1e3 * readings.get(freq, high):.4f}")
        f = F0 * (1 + (code - zero_phase) * step) ** -0.5
        tank.append(f"tank tt code={code}.0: fres_ghz={f / 1e9:.6f}, fres_err_pct={100 * (f / F0 - 1):.6f}, zmag_ohm=240")
    lines = trim + ["row trim_reading, met on the schematic: 25 mV (at least 5)"] + tank
    path.write_text("\n".join(lines[::-1] if reverse else lines) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("zero_phase, step, best", [(6.4, 0.03, 6), (6.6, 0.03, 7), (2.3, 0.038, 2)])
def test_zero_phase_and_best_code(zero_phase, step, best, reverse, tmp_path):
    path = write_printout(tmp_path / "run.txt", zero_phase, step, reverse=reverse)
    _, tank = sweep.complete(sweep.read(path), "tt")
    z, found_step = sweep.zero_phase(tank)
    assert z == pytest.approx(zero_phase, abs=1e-3)
    assert found_step == pytest.approx(step, rel=1e-3)
    assert sweep.best_code(tank) == best


def test_cases_and_summary(tmp_path):
    path = write_printout(tmp_path / "run.txt", zero_phase=6.4, crossing=6.8)
    corners = {"tt": sweep.complete(sweep.read(path), "tt")}
    sweep.write_cases(corners, {"tt": str(path)}, tmp_path)
    values = {"offset_codes": 0.4, "step_inv_f2": 0.03}

    low, high = tester.read_record(tmp_path / "trim_tt.csv")
    assert tester.crossing(low - high) == pytest.approx(6.8, abs=1e-3)
    assert "tt,6," in (tmp_path / "trim_best_codes.csv").read_text()

    text = "\n".join(sweep.summary(corners, values))
    assert "best_code = 6" in text
    assert "crossing = 6.80" in text
    assert "tester_code = 6" in text


def test_summary_reports_tester_failure(tmp_path):
    path = write_printout(tmp_path / "run.txt", zero_phase=6.4, crossing=6.8)
    corners = {"tt": sweep.complete(sweep.read(path), "tt")}
    text = "\n".join(sweep.summary(corners, {"offset_codes": 8.9, "step_inv_f2": 0.031}))
    assert "tester: crossing at code 6.80" in text


@pytest.mark.parametrize("change", [{"codes": range(15)}, {"freqs": tester.FREQS[:1]},
                                    {"freqs": (1.71e9, 1.8e9)}])
def test_incomplete_run_fails(change, tmp_path):
    path = write_printout(tmp_path / "run.txt", **change)
    with pytest.raises(sweep.SweepError):
        sweep.complete(sweep.read(path), "tt")


def test_missing_tank_fails(tmp_path):
    path = write_printout(tmp_path / "run.txt")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("tank")))
    with pytest.raises(sweep.SweepError, match="tank"):
        sweep.complete(sweep.read(path), "tt")


def test_command_fails_on_empty_printout(tmp_path):
    (tmp_path / "run.txt").write_text("no bench lines\n")
    with pytest.raises(SystemExit, match="no trim-mode or tank lines"):
        sweep.main([str(tmp_path / "run.txt"), "--cases", str(tmp_path), "--template", str(tmp_path / "t.csv")])


def test_resonance_never_reaching_center_fails():
    tank = {code: {"fres_err_pct": 5.0 - 0.1 * code} for code in range(16)}
    with pytest.raises(sweep.SweepError):
        sweep.zero_phase(tank)
    assert np.isclose(sweep.best_code(tank), 15)
