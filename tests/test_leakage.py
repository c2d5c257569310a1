import json

import pytest

from skitra import leakage

LIBERTY = """library ("test") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.5;
        }
        cell_leakage_power : 0.25;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 2.0;
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.75;
    }
}
"""


def test_library_corner_reads_name():
    assert leakage.library_corner("sky130_fd_sc_hd__ss_n40C_1v60.lib") == ("ss", -40, 1.6)
    assert leakage.library_corner("sky130_fd_sc_hd__ff_100C_1v95.lib") == ("ff", 100, 1.95)
    assert leakage.library_corner("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib") is None


@pytest.mark.parametrize("names", [
    ["sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__tt_100C_1v80.lib"],
    ["sky130_fd_sc_hd__tt_100C_1v80.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
])
def test_nearest_library_same_process_nearest_temperature(tmp_path, names):
    for name in names:
        (tmp_path / name).write_text("")
    assert leakage.nearest_library("ss", 85, 1.62, tmp_path).name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert leakage.nearest_library("ss", -20, 1.62, tmp_path).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    with pytest.raises(leakage.LeakageError):
        leakage.nearest_library("ff", 25, 1.98, tmp_path)


def test_nearest_library_weighs_supply(tmp_path):
    for name in ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"]:
        (tmp_path / name).write_text("")
    assert leakage.nearest_library("ff", 85, 1.98, tmp_path).name == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    assert leakage.nearest_library("ff", 85, 1.62, tmp_path).name == "sky130_fd_sc_hd__ff_100C_1v65.lib"


def test_cell_leakage_takes_the_cell_total_in_watts():
    found = leakage.cell_leakage(LIBERTY, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"])
    assert found["sky130_fd_sc_hd__inv_1"] == pytest.approx(0.25e-9)
    assert found["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(2.0e-9)


def test_cell_leakage_unit_scales():
    found = leakage.cell_leakage(LIBERTY.replace('"1nW"', '"1uW"'), ["sky130_fd_sc_hd__dfrtp_1"])
    assert found["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(2.0e-6)


@pytest.mark.parametrize("text, cell", [
    (LIBERTY, "sky130_fd_sc_hd__buf_1"),
    (LIBERTY, "sky130_fd_sc_hd__nand2_1"),
    (LIBERTY.replace('leakage_power_unit : "1nW";', ""), "sky130_fd_sc_hd__inv_1"),
    (LIBERTY.replace("cell_leakage_power : 2.0;", "cell_leakage_power : two;"), "sky130_fd_sc_hd__dfrtp_1"),
])
def test_cell_leakage_missing_or_garbled_fails(text, cell):
    with pytest.raises(leakage.LeakageError):
        leakage.cell_leakage(text, [cell])


def test_cell_counts(tmp_path):
    netlist = tmp_path / "n.json"
    cells = {"a": {"type": "inv"}, "b": {"type": "dff"}, "c": {"type": "dff"}}
    netlist.write_text(json.dumps({"modules": {"skitra_seq": {"cells": cells}}}))
    assert leakage.cell_counts(netlist) == {"inv": 1, "dff": 2}
    netlist.write_text(json.dumps({"modules": {"other": {"cells": cells}}}))
    with pytest.raises(leakage.LeakageError):
        leakage.cell_counts(netlist)
    netlist.write_text("{garbled")
    with pytest.raises(leakage.LeakageError):
        leakage.cell_counts(netlist)


def test_sequencer_leakage_sums_cells_over_supply(tmp_path, monkeypatch):
    libraries = tmp_path / "lib"
    libraries.mkdir()
    (libraries / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(LIBERTY)
    monkeypatch.setattr(leakage, "synthesise",
                        lambda liberty, folder: {"sky130_fd_sc_hd__inv_1": 4, "sky130_fd_sc_hd__dfrtp_1": 2})
    current, liberty = leakage.sequencer_leakage("tt", 25, 1.8, tmp_path, libraries)
    assert current == pytest.approx((4 * 0.25 + 2 * 2.0) * 1e-9 / 1.8)
    assert liberty.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_synthesis_of_the_sequencer(tmp_path):
    pdk = leakage.Path(leakage.os.environ.get("PDK_ROOT", "/opt/pdk"))
    liberty = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    counts = leakage.synthesise(liberty, tmp_path)
    flops = sum(count for cell, count in counts.items() if "__df" in cell)
    assert flops == 11
