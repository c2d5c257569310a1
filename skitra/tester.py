"""Production trim of one die from its trim-mode record: two-frequency balance.

Each code is read at 1.71 and 1.89 GHz. The difference of the two readings
rises through zero with code, and its crossing, less the typical offset to
the zero-phase code, gives the code to fuse.

Run: python3 -m skitra.tester RECORD [--template FILE]
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F0 = 1.8e9
FREQS = (1.71e9, 1.89e9)
CODES = 16
HEADER = ["code", "freq_hz", "vdet_v", "vdet_ref_v"]
TEMPLATE = Path(__file__).parent / "tables" / "trim_template.csv"
TEMPLATE_NAMES = ("offset_codes", "step_inv_f2")

FLAT_V = 1e-3
MAX_END_ERROR = 0.02


class TesterError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    crossing: float
    zero_phase: float
    code: int
    end_error: float = 0.0


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TesterError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TesterError(f"{what} is not finite: {text!r}")
    return value


def data_lines(path, what):
    """Lines of a CSV file, with leading '#' lines dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TesterError(f"cannot read {what} {path}: {error}") from None
    lines = text.rstrip("\n").splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise TesterError(f"{what} {path} is empty")
    return lines


def read_record(path):
    """Readings vdet - vdet_ref against code, one array for each frequency."""
    lines = data_lines(path, "record")
    rows = list(csv.reader(lines))
    if rows[0] != HEADER:
        raise TesterError(f"record header must be {','.join(HEADER)}, found {lines[0]!r}")

    readings = {freq: {} for freq in FREQS}
    for line_number, row in enumerate(rows[1:], start=2):
        where = f"line {line_number}"
        if len(row) != len(HEADER):
            raise TesterError(f"{where}: expected {len(HEADER)} fields, found {len(row)}")
        code, freq, vdet, vdet_ref = (number(text, f"{where} {name}") for text, name in zip(row, HEADER))
        if code != round(code) or not 0 <= code < CODES:
            raise TesterError(f"{where}: code {row[0]} is not one of 0 to {CODES - 1}")
        matches = [f for f in FREQS if abs(freq / f - 1) < 1e-6]
        if not matches:
            raise TesterError(f"{where}: frequency {row[1]} Hz is neither 1.71 nor 1.89 GHz")
        table = readings[matches[0]]
        if int(code) in table:
            raise TesterError(f"{where}: code {int(code)} at {matches[0] / 1e9:.2f} GHz is read twice")
        table[int(code)] = vdet - vdet_ref

    for freq, table in readings.items():
        missing = sorted(set(range(CODES)) - set(table))
        if missing:
            raise TesterError(f"no reading at {freq / 1e9:.2f} GHz for codes {missing}")
    low, high = (np.array([readings[freq][code] for code in range(CODES)]) for freq in FREQS)
    return low, high


def read_template(path=TEMPLATE):
    lines = data_lines(path, "template")
    rows = list(csv.reader(lines))
    if rows[0] != ["name", "value"]:
        raise TesterError(f"template header must be name,value, found {lines[0]!r}")
    values = {}
    for row in rows[1:]:
        if len(row) != 2 or row[0] not in TEMPLATE_NAMES or row[0] in values:
            raise TesterError(f"template row {','.join(row)!r} is unknown or repeated")
        values[row[0]] = number(row[1], f"template {row[0]}")
    missing = [name for name in TEMPLATE_NAMES if name not in values]
    if missing:
        raise TesterError(f"template lacks {', '.join(missing)}")
    if values["step_inv_f2"] <= 0:
        raise TesterError("template step_inv_f2 must be positive")
    return values


def crossing(difference):
    """Code where the difference rises through zero, extrapolated from the end codes if it never does."""
    above = difference > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) > 1:
        raise TesterError(f"the difference crosses zero {len(changes)} times, near codes {changes.tolist()}")
    if len(changes) == 1:
        code = changes[0]
        if above[code]:
            raise TesterError(f"the difference falls through zero between codes {code} and {code + 1}")
        return code - difference[code] / (difference[code + 1] - difference[code])

    # no sign change: extend the two end codes nearer zero
    code = 0 if above[0] else CODES - 2
    slope = difference[code + 1] - difference[code]
    if slope <= 0:
        side = "below 0" if above[0] else f"above {CODES - 1}"
        raise TesterError(f"the difference never crosses zero and does not rise toward a crossing {side}")
    return code - difference[code] / slope


def end_error(end, zero_phase, step):
    """Resonance error of code end for a die with its zero phase at code zero_phase."""
    inverse_square = 1 + (end - zero_phase) * step
    if inverse_square <= 0:
        return math.inf
    return inverse_square ** -0.5 - 1


def trim(low, high, template):
    if np.ptp(low) < FLAT_V and np.ptp(high) < FLAT_V:
        raise TesterError(f"flat readings: spans of {1e3 * np.ptp(low):.2f} and {1e3 * np.ptp(high):.2f} mV "
                          f"over the codes at 1.71 and 1.89 GHz, injector dead")

    x = crossing(low - high)
    z = x - template["offset_codes"]

    if -0.5 <= z <= CODES - 0.5:
        return Trim(x, z, int(math.floor(z + 0.5)))
    end = 0 if z < 0 else CODES - 1
    error = end_error(end, z, template["step_inv_f2"])
    if abs(error) > MAX_END_ERROR:
        raise TesterError(f"crossing at code {x:.2f}, zero phase at {z:.2f}: code {end} would leave "
                          f"{100 * error:+.1f} %, beyond {100 * MAX_END_ERROR:.0f} %")
    return Trim(x, z, end, error)


def trim_file(record, template=TEMPLATE):
    return trim(*read_record(record), read_template(template))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skitra.tester", description="trim code from a trim-mode record")
    parser.add_argument("record")
    parser.add_argument("--template", default=TEMPLATE)
    args = parser.parse_args(argv)
    try:
        result = trim_file(args.record, args.template)
    except TesterError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
