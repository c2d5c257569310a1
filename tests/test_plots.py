import math
from pathlib import Path

import numpy as np
import pytest

from skitra import measure, plots, post, runs

from test_runs import MODEL, NORMAL_LOG, NORMAL_TABLE, TEMPLATE, TRANSISTORS

ROOT = Path(__file__).parents[1]
F0 = 1.8e9
PERIOD = 1 / F0
TIMES = [6 * PERIOD, 42.37 * PERIOD, 51.61 * PERIOD, 60 * PERIOD, 68 * PERIOD]


def driver_lines(corner, pout, codes=range(16)):
    return [f"driver {corner} code={code}.0: pout_dbm={pout(code)}, drain_eff_pct={50 - code}, h3_dbc=-30"
            for code in codes]


def test_source_from_header(tmp_path):
    printout = tmp_path / "sweep.txt"
    printout.write_text("# recorded by make driver-sweep on commit 7a013f4: signoff sim printout\n")
    assert plots.source_of(printout, "make other") == "make driver-sweep, commit 7a013f4"
    printout.write_text("# recorded by make driver-sweep on commit 7a013f4+changes: printout\n")
    assert plots.source_of(printout, "make other") == "make driver-sweep, commit 7a013f4+changes"


def test_source_needs_header_or_commit(tmp_path):
    printout = tmp_path / "sweep.txt"
    printout.write_text("driver tt code=7.0: pout_dbm=11.9\n")
    with pytest.raises(plots.PlotError):
        plots.source_of(printout, "make driver-sweep")


def test_sweep_in_code_order(tmp_path):
    printout = tmp_path / "sweep.txt"
    lines = driver_lines("tt", lambda code: 12 - code / 10) + driver_lines("ff_cold", lambda code: 13 + code / 10)
    printout.write_text("\n".join(lines[::-1]) + "\n")
    figures = plots.sweep_figures(printout, corners=("tt", "ff_cold"), names=("pout_dbm", "drain_eff_pct"))
    assert figures["tt"]["pout_dbm"][0] == pytest.approx(12.0)
    assert figures["tt"]["pout_dbm"][15] == pytest.approx(10.5)
    assert figures["ff_cold"]["pout_dbm"][15] == pytest.approx(14.5)
    assert figures["ff_cold"]["drain_eff_pct"][3] == pytest.approx(47)


def test_sweep_needs_every_code(tmp_path):
    printout = tmp_path / "sweep.txt"
    printout.write_text("\n".join(driver_lines("tt", lambda code: 12, codes=range(15))) + "\n")
    with pytest.raises(runs.RunsError):
        plots.sweep_figures(printout, corners=("tt",), names=("pout_dbm",))


def detector_line(corner, temp, vref=0.4, gain=1.0):
    levels = {"m12": 0.01, "0": 0.1, "4": 0.2, "12": 0.6}
    figures = ", ".join(f"vdet_{name}dbm={vref + gain * reading}" for name, reading in levels.items())
    return f"detector {corner} temp={temp}: vdet_avg=0.41..1.0, {figures}, vref_v={vref} and 6 more"


def test_detector_curve_reading_and_levels(tmp_path):
    printout = tmp_path / "detector.txt"
    printout.write_text("\n".join([detector_line("tt", 85, vref=0.45), detector_line("tt", -20, vref=0.34),
                                   "detector tt: vdet_4dbm=0.9, vref_v=0.1"]) + "\n")
    curves = plots.detector_curves(printout)
    levels, reading = curves["tt"][85.0]
    assert levels.tolist() == [-12, 0, 4, 12]
    assert reading == pytest.approx([0.01, 0.1, 0.2, 0.6])
    assert sorted(curves["tt"]) == [-20.0, 85.0]


def test_detector_curve_must_rise(tmp_path):
    printout = tmp_path / "detector.txt"
    printout.write_text(detector_line("tt", 25, gain=-1.0) + "\n")
    with pytest.raises(plots.PlotError):
        plots.detector_curves(printout)
    printout.write_text("detector tt temp=25: vdet_4dbm=0.5, vref_v=0.4\n")
    with pytest.raises(plots.PlotError):
        plots.detector_curves(printout)


def test_detector_groups_alike_corners(tmp_path):
    printout = tmp_path / "detector.txt"
    lines = [detector_line(corner, temp, vref=vref) for corner, vref in
             (("ss_cold", 0.2), ("ss_hot", 0.2), ("ff_cold", 0.6), ("tt", 0.4)) for temp in (-20, 85)]
    lines.append(detector_line("tt", 25, vref=0.39))
    lines.append(detector_line("ss_hot", 25, vref=0.19))
    printout.write_text("\n".join(lines) + "\n")
    assert plots.corner_groups(plots.detector_curves(printout)) == [["ss_hot"], ["ss_cold"], ["tt"], ["ff_cold"]]
    printout.write_text("\n".join(lines[:-1]) + "\n")
    assert plots.corner_groups(plots.detector_curves(printout)) == [["ss_hot", "ss_cold"], ["tt"], ["ff_cold"]]


def write_driver(folder):
    t = np.linspace(0, TIMES[-1], 68 * 200 + 1)
    ramp = t / TIMES[-1]
    dp = 1.2 + 2 * np.sin(2 * math.pi * F0 * t)
    columns = [0.5 * ramp] + [np.zeros_like(t)] * 2 + [dp, 2.4 - dp] + [np.zeros_like(t)] * 6
    np.savetxt(folder / "driver.txt", np.column_stack([x for c in columns for x in (t, c)]))
    (folder / "times.txt").write_text(" ".join(f"{x:.6g}" for x in TIMES))


def test_last_cycles_before_en_falls(tmp_path):
    write_driver(tmp_path)
    t, waves = plots.last_cycles(tmp_path, cycles=4)
    assert t[-1] == pytest.approx(42 * PERIOD, abs=1e-13)
    assert t[-1] - t[0] == pytest.approx(4 * PERIOD, abs=1e-13)
    assert waves["rfout"][-1] == pytest.approx(0.5 * 42 / 68, abs=1e-3)
    assert waves["dp"] + waves["dn"] == pytest.approx(np.full(t.shape, 2.4))


def test_last_cycles_needs_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.last_cycles(tmp_path)
    write_driver(tmp_path)
    (tmp_path / "driver.txt").write_text("0 1 2\n")
    with pytest.raises(measure.MeasureError):
        plots.last_cycles(tmp_path)


def test_steady_end_whole_cycles():
    times = dict(zip(["start", "en_fall", "en_rise", "stop", "end"], TIMES))
    assert post.steady_end(times) == pytest.approx(42 * PERIOD, abs=1e-15)


def test_driver_sweep_with_model(tmp_path):
    printout = tmp_path / "sweep.txt"
    lines = ["# recorded by make driver-sweep on commit 0000000: test"]
    for corner in plots.CORNERS:
        lines += driver_lines(corner, lambda code: 11 + code / 20)
    printout.write_text("\n".join(lines) + "\n")
    model = {"tt": {"pout_dbm": np.full(16, 11.5), "drain_eff_pct": np.full(16, 48.0)},
             "ss_hot": {"h3_dbc": np.full(16, -28.0)}}
    plots.driver_sweep(tmp_path / "sweep.png", printout, model=model, model_source="a test",
                       folder=ROOT / "doc" / "runs")
    assert (tmp_path / "sweep.png").stat().st_size > 1000


# model against transistors

def recorded(path, first_line):
    balances, notes = runs.compare(["tt", "ff_cold"], MODEL, TRANSISTORS, TEMPLATE)
    normal = runs.normal_lines(runs.normal(["tt", "ff_cold"], NORMAL_LOG, NORMAL_TABLE))
    path.write_text("\n".join([first_line, ""] + runs.compare_lines(balances, notes) + [""] + normal) + "\n")
    return path


def test_model_compare_plot(tmp_path):
    source = recorded(tmp_path / "model_compare.txt", "# recorded by make model-compare on commit 0123abc: summary")
    assert plots.source_of(source, "make other") == "make model-compare, commit 0123abc"
    plots.model_compare(tmp_path / "model_compare.png", source)
    assert (tmp_path / "model_compare.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_model_compare_plot_needs_its_run(tmp_path):
    source = recorded(tmp_path / "model_compare.txt", "# summary of python3 -m skitra.runs compare")
    with pytest.raises(plots.PlotError):
        plots.model_compare(tmp_path / "model_compare.png", source)
    assert not (tmp_path / "model_compare.png").exists()


def test_model_sweep_from_recorded_comparison(tmp_path):
    source = recorded(tmp_path / "model_compare.txt", "# recorded by make model-compare on commit 0123abc: summary")
    model = plots.model_sweep(source)
    assert sorted(model) == ["ff_cold", "tt"]
    assert model["tt"]["pout_dbm"][7] == pytest.approx(11.7)
    assert model["ff_cold"]["pout_dbm"][0] == pytest.approx(13.39)
    assert model["tt"]["pout_dbm"].size == 16


def test_unknown_plot_fails():
    with pytest.raises(SystemExit):
        plots.main(["balance"])
