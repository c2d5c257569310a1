import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from skitra import tester

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LUMPED_PICKS = {0.0: 0, 3.3: 3, 7.0: 7, 12.8: 13, 15.0: 15}
LUMPED_FAILS = {-1.5: "-2.3 %", 16.5: "+3.1 %"}
LUMPED_TEMPLATE = CASES / "lumped_template.csv"
ORDERS = ("written", "reversed", "shuffled")
SEEDS = range(10)
NOISE_V = 0.2e-3

# corners whose pick misses, with the figure
MISSES = {}
NOISE_MISSES = {}


def best_codes():
    lines = [line for line in (CASES / "trim_best_codes.csv").read_text().splitlines() if not line.startswith("#")]
    return {row["corner"]: int(row["best_code"]) for row in csv.DictReader(lines)}


def rows_of(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return lines[0], lines[1:]


def write(path, header, rows):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def reorder(path, order, folder):
    header, rows = rows_of(path)
    if order == "reversed":
        rows = rows[::-1]
    elif order == "shuffled":
        rows = [rows[i] for i in np.random.default_rng(7).permutation(len(rows))]
    return write(folder / f"{order}.csv", header, rows)


def listed(corner, misses):
    if corner in misses:
        return pytest.param(corner, marks=pytest.mark.xfail(reason=misses[corner], strict=True))
    return corner


def linear_record(crossing, slope=2e-3):
    """Readings whose difference rises through zero at code crossing, slope volts a code."""
    codes = np.arange(tester.CODES)
    high = 0.030 - 0.5e-3 * codes
    return high + slope * (codes - crossing), high


TEMPLATE = {"offset_codes": 0.0, "step_inv_f2": 0.031}


# transistor records

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("corner", [listed(corner, MISSES) for corner in CORNERS])
def test_transistor_record_picks_best_code(corner, order, tmp_path):
    record = reorder(CASES / f"trim_{corner}.csv", order, tmp_path)
    assert tester.trim_file(record).code == best_codes()[corner]


@pytest.mark.parametrize("corner", [listed(corner, NOISE_MISSES) for corner in CORNERS])
def test_transistor_record_with_noise_and_offset(corner, tmp_path):
    header, rows = rows_of(CASES / f"trim_{corner}.csv")
    best = best_codes()[corner]
    picks = []
    for offset in (5e-3, -5e-3):
        for seed in SEEDS:
            noise = np.random.default_rng(seed).normal(0, NOISE_V, len(rows))
            noisy = []
            for row, extra in zip(rows, noise):
                code, freq, vdet, vdet_ref = row.split(",")
                noisy.append(f"{code},{freq},{float(vdet) + offset + extra:.6f},{vdet_ref}")
            picks.append(tester.trim_file(write(tmp_path / "noisy.csv", header, noisy)).code)
    assert all(abs(pick - best) <= 1 for pick in picks), f"best {best}, picks {picks}"


def test_offset_below_reference_still_picks(tmp_path):
    header, rows = rows_of(CASES / "trim_tt.csv")
    shifted = []
    for row in rows:
        code, freq, vdet, vdet_ref = row.split(",")
        shifted.append(f"{code},{freq},{float(vdet) - 0.080:.6f},{vdet_ref}")
    assert tester.trim_file(write(tmp_path / "low.csv", header, shifted)).code == best_codes()["tt"]


# lumped records

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("zero_phase, code", LUMPED_PICKS.items())
def test_lumped_record_picks(zero_phase, code, order, tmp_path):
    record = reorder(CASES / f"lumped_zero_phase_{zero_phase:.1f}.csv", order, tmp_path)
    result = tester.trim_file(record, LUMPED_TEMPLATE)
    assert result.code == code
    assert result.zero_phase == pytest.approx(zero_phase, abs=0.1)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("zero_phase, error", LUMPED_FAILS.items())
def test_lumped_record_out_of_reach_fails(zero_phase, error, order, tmp_path):
    record = reorder(CASES / f"lumped_zero_phase_{zero_phase:.1f}.csv", order, tmp_path)
    with pytest.raises(tester.TesterError, match=re.escape(f"would leave {error}")):
        tester.trim_file(record, LUMPED_TEMPLATE)


# the pick on known differences

@pytest.mark.parametrize("crossing", [0.4, 5.3, 14.6, -0.7, 15.8])
def test_crossing_interpolated(crossing):
    low, high = linear_record(crossing)
    assert tester.crossing(low - high) == pytest.approx(crossing)


@pytest.mark.parametrize("crossing, code", [(7.83, 7), (7.84, 8), (0.2, 0), (-0.2, 0), (15.3, 15)])
def test_offset_subtracted_before_rounding(crossing, code):
    template = {"offset_codes": 0.336, "step_inv_f2": 0.031}
    assert tester.trim(*linear_record(crossing), template).code == code


@pytest.mark.parametrize("end, zero_phase, error", [(0, -1.5, -0.02247), (15, 16.5, 0.02409),
                                                    (0, -1.2, -0.01810), (15, 15.9, 0.01425)])
def test_end_code_error(end, zero_phase, error):
    assert tester.end_error(end, zero_phase, 0.031) == pytest.approx(error, abs=2e-5)


@pytest.mark.parametrize("crossing, code", [(-1.2, 0), (15.9, 15)])
def test_crossing_beyond_end_within_reach_picks_end(crossing, code):
    result = tester.trim(*linear_record(crossing), TEMPLATE)
    assert result.code == code
    assert result.zero_phase == pytest.approx(crossing)


@pytest.mark.parametrize("crossing, error", [(-1.5, "-2.2 %"), (16.5, "+2.4 %")])
def test_crossing_out_of_reach_fails(crossing, error):
    with pytest.raises(tester.TesterError, match=re.escape(f"would leave {error}")):
        tester.trim(*linear_record(crossing), TEMPLATE)


def test_falling_crossing_fails():
    low, high = linear_record(6.0)
    with pytest.raises(tester.TesterError, match="falls through zero between codes 5 and 6"):
        tester.trim(high, low, TEMPLATE)


def test_double_crossing_fails():
    codes = np.arange(tester.CODES)
    high = np.full(tester.CODES, 0.030)
    low = high + 0.2e-3 * (codes - 3.5) * (codes - 11.5)
    with pytest.raises(tester.TesterError, match="crosses zero 2 times"):
        tester.trim(low, high, TEMPLATE)


def test_difference_not_rising_toward_crossing_fails():
    codes = np.arange(tester.CODES)
    high = np.full(tester.CODES, 0.030)
    low = high + 1e-3 + 0.1e-3 * (codes - 8.0) ** 2
    with pytest.raises(tester.TesterError, match="does not rise"):
        tester.trim(low, high, TEMPLATE)


def test_flat_readings_fail_whatever_their_level():
    codes = np.arange(tester.CODES)
    for level in (0.002, 0.050, -0.040):
        low = level + 0.06e-3 * codes
        high = level + 0.9e-3 - 0.06e-3 * codes
        with pytest.raises(tester.TesterError, match="flat readings"):
            tester.trim(low, high, TEMPLATE)


def test_one_flat_frequency_is_not_a_dead_injector():
    codes = np.arange(tester.CODES)
    high = np.full(tester.CODES, 0.030)
    low = high + 1.5e-3 * (codes - 6.2)
    assert tester.trim(low, high, TEMPLATE).code == 6


# garbled records and templates

def garble(rows, form):
    if form == "missing row":
        return rows[:5] + rows[6:]
    if form == "repeated row":
        return rows + [rows[3]]
    if form == "extra code":
        return rows + ["16,1710000000,0.43,0.387"]
    if form == "fractional code":
        return rows + ["3.5,1890000000,0.43,0.387"]
    if form == "third frequency":
        return rows + [f"{code},1800000000,0.43,0.387" for code in range(tester.CODES)]
    if form == "short row":
        return rows[:4] + [",".join(rows[4].split(",")[:3])] + rows[5:]
    if form == "long row":
        return rows[:4] + [rows[4] + ",0.1"] + rows[5:]
    if form == "blank line":
        return rows[:4] + [""] + rows[4:]
    value = {"text": "high", "nan": "nan", "inf": "inf", "empty field": ""}[form]
    code, freq, vdet, vdet_ref = rows[7].split(",")
    return rows[:7] + [f"{code},{freq},{value},{vdet_ref}"] + rows[8:]


GARBLED = {
    "missing row": "no reading at", "repeated row": "read twice", "extra code": "not one of 0 to 15",
    "fractional code": "not one of 0 to 15", "third frequency": "neither 1.71 nor 1.89 GHz",
    "short row": "expected 4 fields", "long row": "expected 4 fields", "blank line": "expected 4 fields",
    "text": "not a number", "nan": "not finite", "inf": "not finite", "empty field": "not a number",
}


@pytest.mark.parametrize("form, reason", GARBLED.items())
def test_garbled_record_fails(form, reason, tmp_path):
    header, rows = rows_of(CASES / "trim_tt.csv")
    record = write(tmp_path / "garbled.csv", header, garble(rows, form))
    with pytest.raises(tester.TesterError, match=reason):
        tester.trim_file(record)


@pytest.mark.parametrize("header", ["code,freq_hz,vdet_ref_v,vdet_v", "code,freq,vdet,vdet_ref",
                                    "code,freq_hz,vdet_v", "0,1710000000,0.42077,0.38677"])
def test_wrong_header_fails(header, tmp_path):
    _, rows = rows_of(CASES / "trim_tt.csv")
    with pytest.raises(tester.TesterError, match="header must be"):
        tester.trim_file(write(tmp_path / "header.csv", header, rows))


def test_empty_and_missing_records_fail(tmp_path):
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(tester.TesterError, match="is empty"):
        tester.trim_file(tmp_path / "empty.csv")
    with pytest.raises(tester.TesterError, match="no reading at"):
        tester.trim_file(write(tmp_path / "header_only.csv", ",".join(tester.HEADER), []))
    with pytest.raises(tester.TesterError, match="cannot read record"):
        tester.trim_file(tmp_path / "absent.csv")


@pytest.mark.parametrize("lines, reason", [
    (["name,value", "offset_codes,0.3"], "lacks step_inv_f2"),
    (["name,value", "offset_codes,0.3", "step_inv_f2,fast"], "not a number"),
    (["name,value", "offset_codes,nan", "step_inv_f2,0.031"], "not finite"),
    (["name,value", "offset_codes,0.3", "step_inv_f2,-0.031"], "must be positive"),
    (["name,value", "offset_codes,0.3", "offset_codes,0.4", "step_inv_f2,0.031"], "unknown or repeated"),
    (["name,value", "offset,0.3", "step_inv_f2,0.031"], "unknown or repeated"),
    (["key,value", "offset_codes,0.3", "step_inv_f2,0.031"], "header must be"),
    (["# generated"], "is empty"),
])
def test_garbled_template_fails(lines, reason, tmp_path):
    (tmp_path / "template.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(tester.TesterError, match=reason):
        tester.trim_file(CASES / "trim_tt.csv", tmp_path / "template.csv")


def test_missing_template_fails(tmp_path):
    with pytest.raises(tester.TesterError, match="cannot read template"):
        tester.trim_file(CASES / "trim_tt.csv", tmp_path / "absent.csv")


def test_committed_template_reads():
    template = tester.read_template()
    assert 0 < template["step_inv_f2"] < 0.1
    assert abs(template["offset_codes"]) < 1.5


# command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "skitra.tester", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_code():
    result = run(CASES / "trim_tt.csv")
    assert result.returncode == 0
    assert result.stdout == f"code = {best_codes()['tt']}\n"


def test_command_takes_template():
    result = run(CASES / "lumped_zero_phase_12.8.csv", "--template", LUMPED_TEMPLATE)
    assert result.returncode == 0
    assert result.stdout == "code = 13\n"


def test_command_fails_with_reason(tmp_path):
    header, rows = rows_of(CASES / "trim_tt.csv")
    result = run(write(tmp_path / "garbled.csv", header, rows[:-1]))
    assert result.returncode != 0
    assert "code =" not in result.stdout
    assert "no reading at" in result.stderr
    result = run(CASES / "lumped_zero_phase_-1.5.csv", "--template", LUMPED_TEMPLATE)
    assert result.returncode != 0
    assert "would leave -2.3 %" in result.stderr
    result = run(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert "cannot read record" in result.stderr
