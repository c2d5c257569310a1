import math
from pathlib import Path

import numpy as np
import pytest

from skitra import decap, measure, runs

ROOT = Path(__file__).resolve().parent.parent
INSTANCES = ["xdirect1", "xdirect2", "xdamped1"]
CELL = """* the cells of a bench
.subckt skitra_decap supply vss
xdirect1 vss supply vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67
xdirect2 vss supply vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67
xdamped1 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67
xdamp supply damp sky130_fd_pr__res_generic_po w=8 l=1
.ends skitra_decap
"""
CORE = """.subckt skitra_core rfin_p vdd vdd_pa vss
xdecap_dd1 vdd vss skitra_decap
xdecap_dd2 vdd vss skitra_decap
xdecap_pa1 vdd_pa vss skitra_decap
xdecap_pa2 vdd_pa vss skitra_decap
xdecap_pa3 vdd_pa vss skitra_decap
xcpa1 vdd_pa vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends skitra_core
"""


def series(f, r, c):
    return r + 1 / (2j * math.pi * f * c)


def write_sweep(path, branches):
    """branches: (R, C) of the unit, direct and damped parts of each supply, in the deck's column order."""
    f = np.logspace(7, 10, 301)
    columns = []
    for r, c in branches:
        z = series(f, r, c)
        columns += [z.real, z.imag]
    np.savetxt(path, np.column_stack([x for column in columns for x in (f, column)]))


def write_run(folder, qs, nqs):
    write_sweep(folder / "decap_qs.txt", qs)
    write_sweep(folder / "decap_nqs.txt", nqs)
    (folder / "cells.spice").write_text(CELL)
    (folder / "nqs_instances.txt").write_text("\n".join(f"{unit}.{name}" for unit in ["xpa", "xdd"] for name in INSTANCES))
    (folder / "core.spice").write_text(CORE)


def figures(folder):
    return decap.figures(folder, core=folder / "core.spice")


QS = [(0.07, 64e-12), (0.008, 62e-12), (0.010, 47e-12), (0.06, 65e-12), (0.008, 63e-12), (0.010, 48e-12)]
NQS = [(0.50, 70e-12), (0.48, 62e-12), (0.64, 46e-12), (0.38, 70e-12), (0.35, 63e-12), (0.47, 48e-12)]


def test_series_rc_known_answer(tmp_path):
    write_run(tmp_path, QS, NQS)
    result = figures(tmp_path)
    assert (result["core_pa_units"], result["core_dd_units"]) == (3, 2)
    for label in ["1g8", "3g6"]:
        assert result[f"unit_pa_{label}_r_nqs_ohm"] == pytest.approx(0.50, rel=0.01)
        assert result[f"unit_pa_{label}_c_nqs_pf"] == pytest.approx(70, rel=0.01)
        assert result[f"unit_dd_{label}_r_qs_ohm"] == pytest.approx(0.06, rel=0.01)
        assert result[f"unit_dd_{label}_c_qs_pf"] == pytest.approx(65, rel=0.01)
        assert result[f"core_pa_{label}_r_nqs_ohm"] == pytest.approx(0.50 / 3, rel=0.01)
        assert result[f"core_pa_{label}_c_nqs_pf"] == pytest.approx(210, rel=0.01)
        assert result[f"core_dd_{label}_r_nqs_ohm"] == pytest.approx(0.19, rel=0.01)
    z = abs(series(3.6e9, 0.50, 70e-12))
    assert result["unit_pa_3g6_z_nqs_ohm"] == pytest.approx(z, rel=0.01)
    assert result["direct_pa_added_ohm"] == pytest.approx(0.48 - 0.008, rel=0.01)
    assert result["damped_dd_added_ohm"] == pytest.approx(0.47 - 0.010, rel=0.01)


def test_inductive_impedance_fails(tmp_path):
    write_run(tmp_path, QS, NQS)
    data = np.loadtxt(tmp_path / "decap_nqs.txt")
    data[:, 3] = -data[:, 3]
    np.savetxt(tmp_path / "decap_nqs.txt", data)
    with pytest.raises(measure.MeasureError, match="not capacitive"):
        figures(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path, QS, NQS)
    (tmp_path / "decap_nqs.txt").unlink()
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_run(tmp_path, QS, NQS)
    (tmp_path / "decap_qs.txt").write_text("1e7 0.1 1e7\nfrequency re\n")
    with pytest.raises(measure.MeasureError):
        figures(tmp_path)


def test_sweep_short_of_3g6_fails(tmp_path):
    write_run(tmp_path, QS, NQS)
    data = np.loadtxt(tmp_path / "decap_qs.txt")
    np.savetxt(tmp_path / "decap_qs.txt", data[data[:, 0] < 3e9])
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        figures(tmp_path)


def test_instance_left_quasi_static_fails(tmp_path):
    write_run(tmp_path, QS, NQS)
    (tmp_path / "cells.spice").write_text(CELL.replace("xdamp supply", "xdamped2 vss damp vss vss sky130_fd_pr__nfet_01v8 w=1005 l=2 nf=67\nxdamp supply"))
    with pytest.raises(measure.MeasureError, match="missing xdd.xdamped2, xpa.xdamped2"):
        figures(tmp_path)


def test_unit_on_another_net_fails(tmp_path):
    write_run(tmp_path, QS, NQS)
    (tmp_path / "core.spice").write_text(CORE.replace("xdecap_dd2 vdd vss", "xdecap_dd2 vdd vdd_pa"))
    with pytest.raises(measure.MeasureError, match="xdecap_dd2"):
        figures(tmp_path)


def test_unchanged_model_fails(tmp_path):
    write_run(tmp_path, QS, QS)
    with pytest.raises(measure.MeasureError, match="adds no series resistance"):
        figures(tmp_path)


def printout(h2):
    return [f"driver tt code=7.0: pout_dbm=11.9, h2_dbc={h2}, h3_dbc=-32.6, vdd_exc_mv=60, vdd_pa_exc_mv=90"]


def test_compare_gives_the_change():
    lines = decap.compare(runs.parse(printout(-55)), runs.parse(printout(-45)), [("tt", 7)])
    h2 = next(line for line in lines if "h2_dbc" in line).split()
    assert h2[-3:] == ["-55", "-45", "+10"]


def test_compare_without_a_run_fails():
    with pytest.raises(runs.RunsError):
        decap.compare(runs.parse(printout(-55)), runs.parse(printout(-45)), [("ss_hot", 7)])


def devices(path):
    """Instance name against its model and parameters, within skitra_decap."""
    found = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "skitra_decap"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x"):
            model = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            found[words[0]] = words[model:]
    return found


def test_esr_cell_follows_the_product_cell():
    product = devices(ROOT / "spice/skitra_decap.spice")
    with_esr = devices(ROOT / "benches/skitra_decap_esr.spice")
    assert {name: with_esr.get(name) for name in product} == product
    added = set(with_esr) - set(product)
    assert added and all(with_esr[name][0] == "sky130_fd_pr__res_generic_po" for name in added)
