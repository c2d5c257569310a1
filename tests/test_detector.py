import numpy as np
import pytest

from skitra import detector

POWER = np.array([-12.0, -4.0, 0.0, 4.0, 8.0, 12.0, 13.0])
READING = np.array([0.01, 0.05, 0.11, 0.20, 0.35, 0.60, 0.69])


def test_conversion_known_points():
    curve = detector.make_curve(READING, POWER)
    assert detector.to_dbm(curve, 0.35) == pytest.approx(8.0)
    assert detector.to_dbm(curve, 0.275) == pytest.approx(6.0)


def test_error_takes_largest_in_both_orders():
    curve = detector.make_curve(READING, POWER)
    shifted = POWER.copy()
    shifted[3] += 0.4
    shifted[5] -= 1.1
    assert detector.error_db(curve, READING, shifted) == pytest.approx(1.1)
    assert detector.error_db(curve, READING[::-1], shifted[::-1]) == pytest.approx(1.1)
    shifted[3] += 1.0
    assert detector.error_db(curve, READING, shifted) == pytest.approx(1.4)


def test_error_ignores_levels_outside_range():
    curve = detector.make_curve(READING, POWER)
    shifted = POWER.copy()
    shifted[0] += 5
    assert detector.error_db(curve, READING, shifted) == pytest.approx(0.0)


def test_falling_curve_fails():
    with pytest.raises(detector.DetectorError):
        detector.make_curve(READING[::-1].copy(), POWER)


def test_reading_outside_curve_fails():
    curve = detector.make_curve(READING, POWER)
    with pytest.raises(detector.DetectorError):
        detector.to_dbm(curve, 0.9)


def test_readings_file(tmp_path):
    path = tmp_path / "readings.txt"
    path.write_text("0.9 0.4 2.0\n0.6 0.4 1.0\n")
    reading, power = detector.read_readings(path)
    assert reading == pytest.approx([0.5, 0.2])
    assert power == pytest.approx([10.0, 10 * np.log10(0.5**2 / 100 / 1e-3)])


def test_garbled_readings_fail(tmp_path):
    path = tmp_path / "readings.txt"
    path.write_text("0.9 0.4\n0.6 0.4\n")
    with pytest.raises(detector.DetectorError):
        detector.read_readings(path)
    with pytest.raises(detector.DetectorError):
        detector.read_readings(tmp_path / "missing.txt")


def test_committed_curve_rises():
    reading, power = detector.load_curve()
    assert np.all(np.diff(reading) > 0)
    assert power[0] < -11 and power[-1] > 12
