import pytest

from skitra import sweep
from skitra.trim import TrimError


def write(path, peak_code=6, zero_code=7, codes=range(16)):
    lines = []
    for code in codes:
        rfout = 170 - 0.5 * (code - peak_code) ** 2
        lines.append(f"trimmode tt code={code}.0: rfout_mv={rfout}, vdet_v=0.43, vdet_ref_v=0.39")
    for code in codes:
        lines.append(f"tank tt code={code}.0: fres_ghz=1.8, fres_err_pct={1.5 * (zero_code - code)}")
    path.write_text("\n".join(lines) + "\n")


def test_summary_reports_both_codes(tmp_path):
    path = tmp_path / "s.txt"
    write(path, peak_code=6, zero_code=7)
    text = "\n".join(sweep.summary(sweep.read(path)))
    assert "zero_phase_code = 7" in text
    assert "fit_code = 6" in text


def test_summary_other_order(tmp_path):
    path = tmp_path / "s.txt"
    write(path, peak_code=9, zero_code=4, codes=range(15, -1, -1))
    text = "\n".join(sweep.summary(sweep.read(path)))
    assert "zero_phase_code = 4" in text
    assert "fit_code = 9" in text


def test_too_few_codes_fail(tmp_path):
    path = tmp_path / "s.txt"
    write(path, codes=range(3))
    with pytest.raises(TrimError):
        sweep.summary(sweep.read(path))


def test_detector_fit_through_curve():
    import numpy as np
    from skitra import detector

    levels, powers = detector.load_curve()
    codes = list(range(16))
    amplitude = 0.17 / np.sqrt(1 + (2 * 2.7 * 0.013 * (np.arange(16) - 9.0)) ** 2)
    power = 10 * np.log10(amplitude**2 / 100 / 1e-3)
    reading = np.interp(power, powers, levels)
    trim = {c: {"vdet_v": 0.4 + reading[c], "vdet_ref_v": 0.4} for c in codes}
    tank = {c: {"fres_err_pct": 1.5 * (9 - c)} for c in codes}
    lines = sweep.detector_fit(trim, tank, codes)
    assert "detector_fit_code = 9" in lines
    trim = {c: {"vdet_v": 0.4 + 2.0, "vdet_ref_v": 0.4} for c in codes}
    assert sweep.detector_fit(trim, tank, codes)[0].startswith("detector_fit: not made")
