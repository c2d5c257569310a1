import os
import subprocess
import sys
from pathlib import Path

import pytest

from skitra import flow

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "flow_report_ss.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def replaced(text, start, line):
    return "\n".join(line if old.startswith(start) else old for old in text.splitlines()) + "\n"


# known answers

def test_report_slacks():
    assert flow.worst_slacks(REPORT) == (3.2718, 0.6441)


def test_report_antennas_counts_nets():
    assert flow.antenna_violations(REPORT) == 2


def test_route_takes_last_iteration():
    assert flow.route_violations(ROUTE) == 3


@pytest.mark.parametrize("counts, last", [((4, 1), 1), ((1, 4), 4), ((0,), 0)])
def test_route_last_in_either_order(counts, last):
    log = "".join(f"[INFO DRT-0199]   Number of violations = {value}.\n" for value in counts)
    assert flow.route_violations(log) == last


def test_setup_and_hold_not_swapped():
    log = "worst slack min -0.0125\nworst slack max 12.5\n"
    assert flow.worst_slacks(log) == (12.5, -0.0125)


# missing figures

@pytest.mark.parametrize("start", ["worst slack max", "worst slack min"])
def test_missing_slack_fails(start):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(without(REPORT, start))


def test_missing_antenna_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(without(REPORT, "[INFO ANT-0002]"))


def test_missing_route_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(without(ROUTE, "[INFO DRT-0199]"))


def test_empty_inputs_fail():
    for parse in (flow.worst_slacks, flow.antenna_violations, flow.route_violations):
        with pytest.raises(flow.FlowError):
            parse("")


# garbled figures

@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "abc", "", "3.27.18"])
def test_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(replaced(REPORT, "worst slack max", f"worst slack max {value}"))


def test_twice_reported_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(REPORT + "worst slack min 0.9\n")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_garbled_route_count_fails(value):
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE + f"[INFO DRT-0199]   Number of violations = {value}.\n")


@pytest.mark.parametrize("value", ["two", "-2", "1.5"])
def test_garbled_antenna_count_fails(value):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(replaced(REPORT, "[INFO ANT-0002]", f"[INFO ANT-0002] Found {value} net violations."))


def test_twice_reported_antennas_fail():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(REPORT + "[INFO ANT-0002] Found 0 net violations.\n")


def test_clean_report_passes():
    flow.check_report(REPORT, "report")


@pytest.mark.parametrize("line", ["[WARNING STA-0366] port 'wake' not found.",
                                  "Warning: constraint.sdc line 27, no valid objects.",
                                  "[ERROR ORD-0007] 6_final.odb does not exist."])
def test_report_with_warning_or_error_fails(line):
    with pytest.raises(flow.FlowError):
        flow.check_report(REPORT + line + "\n", "report")


# entry points

def test_bench_without_run_folder_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "skitra.flow"], cwd=tmp_path, env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_picture_without_finished_flow_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "skitra.flow", "picture", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "seq_layout.png").exists()
