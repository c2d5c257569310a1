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


# model against transistors
TEMPLATE = {"offset_codes": 0.5, "step_inv_f2": 0.03}
MODEL = str(CASE.parent / "compare_model_{corner}.csv")
TRANSISTORS = str(CASE.parent / "compare_transistors_{corner}.txt")


def copy_case(tmp_path, name, change=lambda lines: lines):
    lines = (CASE.parent / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(change(lines)) + "\n")
    return str(tmp_path / name.replace("tt", "{corner}"))


@pytest.mark.parametrize("corners", [["tt", "ff_cold"], ["ff_cold", "tt"]])
def test_compare_known_answer(corners):
    balances, notes = runs.compare(corners, MODEL, TRANSISTORS, TEMPLATE)
    found = {balance.corner: balance for balance in balances}
    assert [balance.corner for balance in balances] == corners
    assert notes == []

    tt, ff = found["tt"], found["ff_cold"]
    assert tt.model[0] == pytest.approx(-12.5e-3, abs=1e-8)
    assert tt.transistors[0] == pytest.approx(-16.875e-3, abs=1e-8)
    assert ff.model[15] == pytest.approx(5.2e-3, abs=1e-8)
    assert (tt.crossing_model, tt.crossing_transistors) == pytest.approx((6.25, 6.75), abs=1e-4)
    assert (ff.crossing_model, ff.crossing_transistors) == pytest.approx((12.4, 11.2), abs=1e-4)
    assert (tt.code_model, tt.code_transistors, ff.code_model, ff.code_transistors) == (6, 6, 12, 11)

    lines = runs.compare_lines(balances)
    assert "worst_crossing_diff_codes = +1.200 at ff_cold" in lines
    assert "worst_difference_gap_mv = +4.375 at tt code 0" in lines
    assert "picks_differ = ff_cold" in lines
    row = next(line.split() for line in lines if line.split()[:2] == ["tt", "15"])
    assert row[2:] == ["17.500", "20.625", "-3.125"]


def test_compare_notes_a_refused_pick():
    balances, notes = runs.compare(["ff_cold"], MODEL, TRANSISTORS, {"offset_codes": -4.0, "step_inv_f2": 0.03})
    assert balances[0].code_model is None and balances[0].code_transistors == 15
    assert len(notes) == 1 and notes[0].startswith("tester fails the model at ff_cold: crossing at code 12.40")
    assert "picks_differ = ff_cold" in runs.compare_lines(balances, notes)


def drop(text):
    return lambda lines: [line for line in lines if text not in line]


def garble(text, into):
    return lambda lines: [line.replace(text, into) for line in lines]


@pytest.mark.parametrize("change", [drop("5,1.71e+09"), drop("1.89e+09"), garble("0.4145000", "0.41x5"),
                                    garble("vdet_ref_v", "vdet_ref"), lambda lines: []])
def test_compare_fails_on_bad_model_record(change, tmp_path):
    model = copy_case(tmp_path, "compare_model_tt.csv", change)
    with pytest.raises(RunsError, match="compare_model_tt.csv"):
        runs.compare(["tt"], model, TRANSISTORS, TEMPLATE)


@pytest.mark.parametrize("change", [drop("code=5.0 freq=1710000000.0"), drop("freq=1890000000.0"),
                                    garble("freq=1890000000.0", "freq=1800000000.0"),
                                    garble("vdet_v=0.4101250", "vdet_v=0.41x"), garble("vdet_v=0.4101250", "vdet_v"),
                                    garble("vdet_v=0.4101250", "vdet_v=nan"), garble("vdet_v=", "vdet=")])
def test_compare_fails_on_bad_transistor_record(change, tmp_path):
    transistors = copy_case(tmp_path, "compare_transistors_tt.txt", change)
    with pytest.raises(RunsError, match="compare_transistors_tt.txt"):
        runs.compare(["tt"], MODEL, transistors, TEMPLATE)


def test_compare_fails_on_missing_corner(tmp_path):
    with pytest.raises(RunsError, match="compare_model_ss_hot.csv"):
        runs.compare(["tt", "ss_hot"], MODEL, TRANSISTORS, TEMPLATE)
    transistors = copy_case(tmp_path, "compare_transistors_tt.txt")
    (tmp_path / "compare_transistors_ff_cold.txt").write_text((tmp_path / "compare_transistors_tt.txt").read_text())
    with pytest.raises(RunsError, match="ff_cold lacks"):
        runs.compare(["ff_cold"], MODEL, transistors, TEMPLATE)
    with pytest.raises(RunsError):
        runs.compare(["tt"], MODEL.replace("{corner}", "tt"), TRANSISTORS, TEMPLATE)
    with pytest.raises(RunsError):
        runs.compare([], MODEL, TRANSISTORS, TEMPLATE)


def recorded(tmp_path, change=lambda lines: lines):
    balances, notes = runs.compare(["tt", "ff_cold"], MODEL, TRANSISTORS, TEMPLATE)
    lines = ["# recorded by make model-compare at commit 0123abc: printout, then the summary",
             "trim tt: code=6, crossing_model=6.25", ""] + runs.compare_lines(balances, notes)
    path = tmp_path / "model_compare.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_recorded_comparison_reads_back(tmp_path):
    balances = runs.read_compare(recorded(tmp_path))
    assert [balance.corner for balance in balances] == ["tt", "ff_cold"]
    tt, ff = balances
    assert tt.model[0] == pytest.approx(-12.5e-3, abs=1e-9)
    assert tt.transistors[15] == pytest.approx(20.625e-3, abs=1e-9)
    assert (ff.crossing_model, ff.crossing_transistors, ff.code_model, ff.code_transistors) == (12.4, 11.2, 12, 11)


def edit_row(first, second, into=None):
    """Drops the table row that starts with first and second, or puts into in its place."""
    def change(lines):
        return [line if line.split()[:2] != [first, second] else into for line in lines
                if line.split()[:2] != [first, second] or into is not None]
    return change


def repeat_row(first, second):
    def change(lines):
        at = next(i for i, line in enumerate(lines) if line.split()[:2] == [first, second])
        return lines[:at] + [lines[at]] + lines[at:]
    return change


@pytest.mark.parametrize("change", [edit_row("tt", "7"), edit_row("ff_cold", "15"), repeat_row("tt", "3"),
                                    edit_row("tt", "0", "tt 0 -12.5x0 -16.875 4.375"),
                                    edit_row("tt", "0", "tt 0 -12.500 -16.875"),
                                    edit_row("tt", "0", "tt 0.5 -12.500 -16.875 4.375"),
                                    edit_row("ff_cold", "12.400"), edit_row("ff_cold", "12.400", "ff_cold 12.4 11.2 +1.2 12.5 11"),
                                    drop("crossing_model  crossing"), drop("model_mv")])
def test_recorded_comparison_fails_when_garbled(change, tmp_path):
    with pytest.raises(RunsError):
        runs.read_compare(recorded(tmp_path, change))


def test_compare_command(tmp_path, capsys):
    runs.main(["runs", "compare", "--corners", "tt,ff_cold", "--model", MODEL, "--transistors", TRANSISTORS])
    assert "worst_crossing_diff_codes = +1.200 at ff_cold" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="compare_model_ss_cold.csv"):
        runs.main(["runs", "compare", "--corners", "ss_cold", "--model", MODEL, "--transistors", TRANSISTORS])


NORMAL_LOG = "tests/cases/normal_{corner}.log"
NORMAL_TABLE = "tests/cases/normal_model_{corner}.csv"


@pytest.mark.parametrize("corners", [["tt", "ff_cold"], ["ff_cold", "tt"]])
def test_normal_worst_either_order(corners):
    lines = runs.normal_lines(runs.normal(corners, NORMAL_LOG, NORMAL_TABLE))
    assert lines[-1] == "worst_model_err_db = 0.300 at ff_cold code 12"
    agreement = [line.split() for line in lines if line.split()[2:3] == ["pout_dbm"] and len(line.split()) == 6]
    assert {row[0]: float(row[5]) for row in agreement} == {"tt": pytest.approx(-0.2), "ff_cold": pytest.approx(0.3)}


def test_normal_table_read_back(tmp_path):
    path = tmp_path / "normal.txt"
    path.write_text("\n".join(runs.normal_lines(runs.normal(["tt", "ff_cold"], NORMAL_LOG, NORMAL_TABLE))) + "\n")
    tables = runs.read_model_codes(path)
    assert sorted(tables) == ["ff_cold", "tt"]
    assert tables["tt"][7]["pout_dbm"] == pytest.approx(11.7)
    assert tables["ff_cold"][0]["pout_dbm"] == pytest.approx(12.9 + 0.49)
    assert tables["ff_cold"][0]["reading_v"] is None and tables["ff_cold"][1]["reading_v"] == pytest.approx(0.6)


def test_normal_missing_figure_fails(tmp_path):
    text = Path("tests/cases/normal_tt.log").read_text().replace("model_err_db", "model_error_db")
    (tmp_path / "normal_tt.log").write_text(text)
    with pytest.raises(runs.RunsError, match="model_err_db"):
        runs.normal(["tt"], str(tmp_path / "normal_{corner}.log"), NORMAL_TABLE)


@pytest.mark.parametrize("damage", ["twice", "garbled"])
def test_normal_garbled_log_fails(tmp_path, damage):
    text = Path("tests/cases/normal_tt.log").read_text()
    if damage == "twice":
        text += "ron_ohm = 8\n"
    else:
        text = text.replace("transition_ps = 110", "transition_ps = seven")
    (tmp_path / "normal_tt.log").write_text(text)
    with pytest.raises(runs.RunsError):
        runs.normal(["tt"], str(tmp_path / "normal_{corner}.log"), NORMAL_TABLE)


@pytest.mark.parametrize("damage", ["code", "field", "header", "missing corner"])
def test_normal_garbled_table_fails(tmp_path, damage):
    lines = Path("tests/cases/normal_model_tt.csv").read_text().splitlines()
    if damage == "code":
        lines[5] = lines[4]
    elif damage == "field":
        lines[5] = lines[5] + ",1"
    elif damage == "header":
        lines[0] = lines[0].replace("h3_dbc", "h3")
    (tmp_path / "normal_model_tt.csv").write_text("\n".join(lines) + "\n")
    table = str(tmp_path / "normal_model_{corner}.csv")
    corners = ["tt", "ss_hot"] if damage == "missing corner" else ["tt"]
    if damage == "missing corner":
        table = NORMAL_TABLE
    with pytest.raises(runs.RunsError):
        runs.normal(corners, NORMAL_LOG, table)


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


def test_model_gaps_known_answer(tmp_path):
    comparison = tmp_path / "normal.txt"
    comparison.write_text("\n".join(runs.normal_lines(runs.normal(["tt"], NORMAL_LOG, NORMAL_TABLE))) + "\n")
    # transistors at 11.7 dBm everywhere: the model's 0.01 (code - 7)^2 is the gap, largest at code 15
    printout = runs.parse([sweep_line("tt", code, 11.7) for code in range(16)])
    rows = [line.split() for line in runs.model_gaps(runs.read_model_codes(comparison), printout, ["tt"])]
    power = [row for row in rows if row[:2] == ["tt", "pout_dbm"]][0]
    assert float(power[3]) == pytest.approx(0.64) and power[4] == "15"
    efficiency = [row for row in rows if row[:2] == ["all", "drain_eff_pct"]][0]
    assert float(efficiency[3]) == pytest.approx(-0.5)


def test_model_gaps_worst_over_corners_either_order(tmp_path):
    comparison = tmp_path / "normal.txt"
    comparison.write_text("\n".join(runs.normal_lines(runs.normal(["tt", "ff_cold"], NORMAL_LOG, NORMAL_TABLE))) + "\n")
    lines = [sweep_line("tt", code, 11.7) for code in range(16)] + [sweep_line("ff_cold", code, 12.0) for code in range(16)]
    for corners in (["tt", "ff_cold"], ["ff_cold", "tt"]):
        rows = [line.split() for line in runs.model_gaps(runs.read_model_codes(comparison), runs.parse(lines), corners)]
        assert [row for row in rows if row[:2] == ["all", "pout_dbm"]][0][3:] == ["+1.54", "15@ff_cold"]


def test_model_gaps_missing_corner_or_code_fails(tmp_path):
    comparison = tmp_path / "normal.txt"
    comparison.write_text("\n".join(runs.normal_lines(runs.normal(["tt"], NORMAL_LOG, NORMAL_TABLE))) + "\n")
    tables = runs.read_model_codes(comparison)
    with pytest.raises(RunsError):
        runs.model_gaps(tables, runs.parse([sweep_line("tt", code, 11.7) for code in range(15)]), ["tt"])
    with pytest.raises(RunsError):
        runs.model_gaps(tables, runs.parse([sweep_line("ss_hot", code, 11.7) for code in range(16)]), ["ss_hot"])
