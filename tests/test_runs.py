from pathlib import Path

import pytest

from skitra import runs
from skitra.runs import RunsError
from skitra.xfmr import half_leakage

CASE = Path(__file__).parent / "cases" / "runs_printout.txt"


def tank_lines(corner, zero_code, step=1.6, cm=3.6, kh=None, codes=range(16)):
    extra = "" if kh is None else f" kh={kh}"
    return [f"tank {corner} code={code}.0{extra}: fres_ghz={1.8 * (1 + step * (zero_code - code) / 100):.5f}, "
            f"fres_err_pct={step * (zero_code - code):.4f}, zmag_ohm=240, fcm_ghz={cm - 0.05 * (code - zero_code)}"
            for code in codes]


def driver_line(corner, code, kh=None, h3=-28.0, pout=11.0):
    extra = "" if kh is None else f" kh={kh}"
    return (f"driver {corner} code={code}.0{extra}: pout_dbm={pout}, drain_eff_pct=48.0, h3_dbc={h3}, "
            f"vd_peak_v=3.5, msb_min_v=0.9, supply_mw=60")


def test_parse_printout():
    parsed = runs.parse(CASE.read_text().splitlines())
    assert [run.bench for run in parsed] == ["predrv", "detector", "detector", "driver"]
    driver = parsed[-1]
    assert driver.corner == "ss_hot"
    assert driver.at == {"code": 3.0, "kh": 0.4}
    assert driver.figures["h3_dbc"] == -25.677
    cold = parsed[1]
    assert cold.at == {"temp": -20.0}
    assert "vdet_avg" not in cold.figures
    assert cold.figures["rise_v"] == 0.39


def test_find_needs_exact_parameters():
    parsed = runs.parse(CASE.read_text().splitlines())
    assert runs.find(parsed, "detector", "ff_hot_low").figures["rise_v"] == 0.42993
    assert runs.find(parsed, "detector", "ff_hot_low", temp=-20).figures["rise_v"] == 0.39
    with pytest.raises(RunsError):
        runs.find(parsed, "driver", "ss_hot", code=3)
    with pytest.raises(RunsError):
        runs.find(parsed, "driver", "ss_hot", code=3, kh=0.5)


@pytest.mark.parametrize("zero_code", [3, 13])
def test_tuned_code_either_order(zero_code):
    lines = tank_lines("tt", zero_code + 0.3)
    assert runs.tuned_code(runs.parse(lines), "tt") == zero_code
    assert runs.tuned_code(runs.parse(lines[::-1]), "tt") == zero_code
    lines = tank_lines("tt", zero_code - 0.3)
    assert runs.tuned_code(runs.parse(lines[::-1]), "tt") == zero_code


def test_tuned_code_ignores_other_corners():
    lines = tank_lines("tt", 7) + tank_lines("ff_cold", 13)
    assert runs.tuned_code(runs.parse(lines), "tt") == 7
    assert runs.tuned_code(runs.parse(lines), "ff_cold") == 13


def test_tuned_code_needs_every_code():
    with pytest.raises(RunsError):
        runs.tuned_code(runs.parse(tank_lines("tt", 7, codes=range(15))), "tt")
    garbled = tank_lines("tt", 7)
    garbled[4] = garbled[4].replace("fres_err_pct=", "fres_err_pct=nan, x=")
    with pytest.raises(RunsError):
        runs.tuned_code(runs.parse(garbled), "tt")


def test_neighbours_clamped():
    assert runs.neighbours(0) == [0, 1]
    assert runs.neighbours(7) == [6, 7, 8]
    assert runs.neighbours(15) == [14, 15]


def test_half_leakage():
    assert half_leakage(0.55) == pytest.approx(1.306e-9, abs=1e-12)
    assert half_leakage(0.50) == pytest.approx(1.500e-9, abs=1e-12)
    assert half_leakage(0.58) == pytest.approx(1.196e-9, abs=1e-12)
    assert half_leakage(0.4) > half_leakage(0.7)
    with pytest.raises(ValueError):
        half_leakage(1.0)


def window_lines(khs=(0.4, 0.55), h3=(-25.5, -29.0)):
    lines = tank_lines("ss_hot", 3, kh=0.55)
    for kh, value in zip(khs, h3):
        lines.append(driver_line("ss_hot", 3, kh=kh, h3=value))
        lines += [line for line in tank_lines("ss_hot", 3, cm=3.0 + kh, kh=kh) if " code=3.0 " in line]
    return lines


def test_window_table():
    lines = runs.window(runs.parse(window_lines()), ["ss_hot"], [0.4, 0.55], ["ss_hot"])
    rows = [line.split() for line in lines]
    assert rows[1][:5] == ["ss_hot", "3", "0.40", "1.929", "3.400"]
    assert rows[1][7] == "-25.50"
    assert rows[2][:5] == ["ss_hot", "3", "0.55", "1.306", "3.550"]
    assert rows[2][7] == "-29.00"
    assert rows[-1] == ["ss_hot", "3", "0.00", "3.550"]


def test_window_fails_on_missing_run():
    lines = [line for line in window_lines() if not line.startswith("driver ss_hot code=3.0 kh=0.4")]
    with pytest.raises(RunsError):
        runs.window(runs.parse(lines), ["ss_hot"], [0.4, 0.55], [])


def crossing_lines(h3_low=-25.0, h3_high=-31.0):
    lines = tank_lines("ff_hot_low", 12) + CASE.read_text().splitlines()[:4]
    lines += [driver_line("ff_hot_low", 11, h3=h3_low), driver_line("ff_hot_low", 12, pout=11.1),
              driver_line("ff_hot_low", 13, h3=h3_high)]
    for code, reading in ((0, 27.2), (7, 34.7), (15, 21.0)):
        lines.append(f"trimmode ff_hot_low code={code}.0: rfout_mv=130, reading_mv={reading}, gate_peak_v=0.005{code}")
    return lines


@pytest.mark.parametrize("h3_low, h3_high", [(-25.0, -31.0), (-31.0, -25.0)])
def test_crossing_table(h3_low, h3_high):
    lines = runs.crossings(runs.parse(crossing_lines(h3_low, h3_high)), ["ff_hot_low"], ["ff_hot_low"])
    rows = [line.split() for line in lines]
    assert rows[1][:2] == ["ff_hot_low", "12"]
    assert rows[1][6] == "11.10"
    assert rows[1][8] == "-28.00"
    assert rows[1][9] == "-25.00"
    assert rows[-1] == ["ff_hot_low", "1.201", "47.6", "34.6", "0.430", "1.240", "21.0", "0.0057"]


def test_crossing_fails_without_trim_mode_code():
    lines = [line for line in crossing_lines() if not line.startswith("trimmode ff_hot_low code=15.0")]
    with pytest.raises(RunsError):
        runs.crossings(runs.parse(lines), ["ff_hot_low"], ["ff_hot_low"])


def test_detector_rise_from_its_points():
    printed = runs.parse(["detector tt: vdet_4dbm=0.55, vdet_12dbm=0.95, rise_v=0.42"])[0]
    assert runs.detector_rise(printed) == 0.42
    cut = runs.parse(["detector tt: vdet_4dbm=0.55, vdet_12dbm=0.95 and 6 more"])[0]
    assert runs.detector_rise(cut) == pytest.approx(0.40, abs=1e-12)
    swapped = runs.parse(["detector tt: vdet_4dbm=0.95, vdet_12dbm=0.55"])[0]
    assert runs.detector_rise(swapped) == pytest.approx(-0.40, abs=1e-12)
    with pytest.raises(RunsError):
        runs.detector_rise(runs.parse(["detector tt: vdet_4dbm=0.55 and 7 more"])[0])


def test_main_prints_tuned_neighbours(tmp_path, capsys):
    path = tmp_path / "printout.txt"
    path.write_text("\n".join(tank_lines("tt", 0)) + "\n")
    runs.main(["runs", "tuned", str(path), "tt", "--neighbours"])
    assert capsys.readouterr().out.strip() == "0,1"
    with pytest.raises(SystemExit):
        runs.main(["runs", "tuned", str(path), "ss_hot"])


def sweep_line(corner, code, pout):
    return (f"driver {corner} code={code}.0: pout_dbm={pout}, drain_eff_pct=50.5, h3_dbc=-30.25, vd_peak_v=3.7, "
            f"vd_peak_en_v=3.6, supply_mw=77.5, drain_mw=29.5, predrv_mw=48, idle_pa_ma=0.02, vdet_v=0.98, "
            f"vdet_ref_v=0.381, msb_min_v=1.1, msb_max_v=3.3")


def test_codes_table_in_code_order():
    lines = [sweep_line("ss_hot", code, 10 + code / 10) for code in range(15, -1, -1)]
    rows = [line.split() for line in runs.codes(runs.parse(lines), ["ss_hot"])]
    assert rows[0][:4] == ["corner", "code", "pout_dbm", "drain_eff_pct"]
    assert [row[1] for row in rows[1:]] == [str(code) for code in range(16)]
    assert rows[1][2:5] == ["10", "50.5", "-30.25"]
    assert rows[-1][2] == "11.5"


def test_codes_table_needs_every_code_and_figure():
    lines = [sweep_line("tt", code, 11.8) for code in range(16)]
    with pytest.raises(RunsError):
        runs.codes(runs.parse(lines[:-1]), ["tt"])
    with pytest.raises(RunsError):
        runs.codes(runs.parse(lines), ["tt", "ff_cold"])
    lines[5] = lines[5].replace("drain_eff_pct=50.5", "drain_eff_pct=nan")
    with pytest.raises(RunsError):
        runs.codes(runs.parse(lines), ["tt"])
