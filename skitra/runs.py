"""Tables from recorded runs: the transformer window, the crossings, the driver at every
code, and the model against the transistors.

Run: python3 -m skitra.runs {tuned,window,crossings,codes} FILE ...
     python3 -m skitra.runs compare --corners C,... --model PATH --transistors PATH
     python3 -m skitra.runs normal --corners C,... --log PATH --table PATH
     python3 -m skitra.runs gaps DRIVER_PRINTOUT --model COMPARISON --corners C,...
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skitra import sweep, tester
from skitra.tester import CODES
from skitra.xfmr import half_leakage

LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+?)*): (.*)$")
MORE = re.compile(r" and \d+ more$")


class RunsError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    at: dict
    figures: dict


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse(lines):
    runs = []
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, at_text, figure_text = match.groups()
        at = {}
        for pair in at_text.split():
            name, value = pair.split("=", 1)
            at[name] = number(value)
        figures = {}
        for pair in MORE.sub("", figure_text).split(", "):
            name, _, value = pair.partition("=")
            value = number(value)
            if value is not None:
                figures[name] = value
        runs.append(Run(bench, corner, at, figures))
    return runs


def same(a, b):
    return a is not None and b is not None and math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-9)


def find(runs, bench, corner, **at):
    """Last run of a bench at a corner whose parameters are exactly `at`."""
    found = None
    for run in runs:
        if run.bench != bench or run.corner != corner or set(run.at) != set(at):
            continue
        if all(same(run.at[name], value) for name, value in at.items()):
            found = run
    if found is None:
        where = " ".join(f"{name}={value:g}" for name, value in at.items())
        raise RunsError(f"{bench} {corner} {where}: no figures printed".replace("  ", " "))
    return found


def figure(run, name):
    if name not in run.figures:
        raise RunsError(f"{run.bench} {run.corner}: {name} not printed")
    return run.figures[name]


def detector_rise(run):
    """vdet rise from 4 to 12 dBm, rebuilt from its two points when the printout cut rise_v off."""
    if "rise_v" in run.figures:
        return run.figures["rise_v"]
    return figure(run, "vdet_12dbm") - figure(run, "vdet_4dbm")


def tuned_code(runs, corner):
    """Code whose zero-phase resonance lies nearest 1.8 GHz, from the tank at every code."""
    errors = {}
    for run in runs:
        if run.bench == "tank" and run.corner == corner and run.at.get("code") is not None:
            errors[int(run.at["code"])] = figure(run, "fres_err_pct")
    if sorted(errors) != list(range(CODES)):
        raise RunsError(f"{corner}: the tank is needed at every code, found {sorted(errors)}")
    return min(errors, key=lambda code: (abs(errors[code]), code))


def neighbours(code):
    return [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    return ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [header, *rows]]


def window(runs, corners, khs, cm_corners):
    rows = []
    for corner in corners:
        code = tuned_code(runs, corner)
        for kh in khs:
            driver = find(runs, "driver", corner, code=code, kh=kh)
            tank = find(runs, "tank", corner, code=code, kh=kh)
            rows.append([corner, code, f"{kh:.2f}", f"{1e9 * half_leakage(kh):.3f}",
                         f"{figure(tank, 'fcm_ghz'):.3f}", f"{figure(driver, 'pout_dbm'):.2f}",
                         f"{figure(driver, 'drain_eff_pct'):.1f}", f"{figure(driver, 'h3_dbc'):.2f}",
                         f"{figure(driver, 'vd_peak_v'):.3f}"])
    lines = table(["corner", "code", "kh", "lh_leak_nh", "fcm_ghz", "pout_dbm", "drain_eff_pct", "h3_dbc",
                   "vd_peak_v"], rows)

    cm_rows = []
    for corner in cm_corners:
        code = tuned_code(runs, corner)
        tank = find(runs, "tank", corner, code=code, kh=0.55)
        cm_rows.append([corner, code, f"{figure(tank, 'fres_err_pct'):.2f}", f"{figure(tank, 'fcm_ghz'):.3f}"])
    return lines + [""] + table(["corner", "code", "fres_err_pct", "fcm_ghz_kh_0.55"], cm_rows)


def crossings(runs, corners, short_corners):
    rows = []
    for corner in corners:
        code = tuned_code(runs, corner)
        tank = find(runs, "tank", corner, code=code)
        driver = find(runs, "driver", corner, code=code)
        h3_near = [figure(find(runs, "driver", corner, code=c), "h3_dbc") for c in neighbours(code) if c != code]
        rows.append([corner, code,
                     f"{figure(find(runs, 'tank', corner, code=2), 'fres_ghz'):.4f}",
                     f"{figure(find(runs, 'tank', corner, code=13), 'fres_ghz'):.4f}",
                     f"{figure(tank, 'fres_err_pct'):.2f}", f"{figure(tank, 'fcm_ghz'):.3f}",
                     f"{figure(driver, 'pout_dbm'):.2f}", f"{figure(driver, 'drain_eff_pct'):.1f}",
                     f"{figure(driver, 'h3_dbc'):.2f}", f"{max(h3_near):.2f}",
                     f"{figure(driver, 'vd_peak_v'):.3f}", f"{figure(driver, 'msb_min_v'):.3f}"])
    lines = table(["corner", "code", "fres2_ghz", "fres13_ghz", "fres_err_pct", "fcm_ghz", "pout_dbm",
                   "drain_eff_pct", "h3_dbc", "h3_next_dbc", "vd_peak_v", "msb_min_v"], rows)

    short_rows = []
    for corner in short_corners:
        predrv = find(runs, "predrv", corner)
        detector = find(runs, "detector", corner)
        trim = [find(runs, "trimmode", corner, code=c) for c in (0, 7, 15)]
        edges = [figure(predrv, f"{gate}_{edge}_ps") for gate in ("gp", "gn") for edge in ("rise", "fall")]
        short_rows.append([corner, f"{figure(predrv, 'vcross_v'):.3f}", f"{max(edges):.1f}",
                           f"{figure(predrv, 'predrv_mw'):.1f}", f"{detector_rise(detector):.3f}",
                           f"{max(figure(detector, name) for name in ('vgs_max_v', 'vgd_max_v', 'vds_max_v')):.3f}",
                           f"{min(figure(run, 'reading_mv') for run in trim):.1f}",
                           f"{max(figure(run, 'gate_peak_v') for run in trim):.4f}"])
    return lines + [""] + table(["corner", "vcross_v", "edge_max_ps", "predrv_mw", "det_rise_v", "det_vmax_v",
                                 "trim_reading_min_mv", "trim_gate_max_v"], short_rows)


BALANCE_HEADER = ["corner", "code", "model_mv", "transistors_mv", "model_minus_transistors_mv"]
CROSSING_HEADER = ["corner", "crossing_model", "crossing_transistors", "crossing_diff_codes", "code_model",
                   "code_transistors"]


@dataclass
class Balance:
    corner: str
    model: np.ndarray
    transistors: np.ndarray
    crossing_model: float
    crossing_transistors: float
    code_model: int | None
    code_transistors: int | None

    @property
    def crossing_diff(self):
        return self.crossing_model - self.crossing_transistors


def corner_path(pattern, corner):
    if "{corner}" not in pattern:
        raise RunsError(f"{pattern} does not hold {{corner}}")
    return Path(pattern.replace("{corner}", corner))


def model_readings(path):
    """1.71 and 1.89 GHz readings at every code from the model's record.csv."""
    try:
        return tester.read_record(path)
    except tester.TesterError as error:
        raise RunsError(f"{path}: {error}") from None


def transistor_readings(path, corner):
    """The same from the printout of the trim-mode bench at every code and both frequencies."""
    try:
        trim = sweep.read(path).get(("trimmode", corner), {})
    except (OSError, ValueError) as error:
        raise RunsError(f"{path}: {error}") from None
    wanted = {(code, freq) for code in range(CODES) for freq in tester.FREQS}
    if set(trim) != wanted:
        raise RunsError(f"{path}: trim mode at {corner} lacks {sorted(wanted - set(trim))}, "
                        f"and has extra {sorted(set(trim) - wanted)}")
    try:
        low, high = sweep.readings_of(trim)
    except KeyError as error:
        raise RunsError(f"{path}: {corner} lacks {error}") from None
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise RunsError(f"{path}: {corner} has a reading that is not finite")
    return low, high


def pick(low, high, template, notes, what):
    try:
        return tester.trim(low, high, template).code
    except tester.TesterError as error:
        notes.append(f"tester fails {what}: {error}")
        return None


def balance_crossing(difference, what):
    try:
        return float(tester.crossing(difference))
    except tester.TesterError as error:
        raise RunsError(f"{what}: {error}") from None


def compare(corners, model_pattern, transistor_pattern, template):
    """Model against transistors at each corner, and the tester's notes on any pick it refused."""
    if not corners:
        raise RunsError("no corners given")
    balances, notes = [], []
    for corner in corners:
        model = model_readings(corner_path(model_pattern, corner))
        transistors = transistor_readings(corner_path(transistor_pattern, corner), corner)
        balances.append(Balance(
            corner, model[0] - model[1], transistors[0] - transistors[1],
            balance_crossing(model[0] - model[1], f"{corner} model"),
            balance_crossing(transistors[0] - transistors[1], f"{corner} transistors"),
            pick(*model, template, notes, f"the model at {corner}"),
            pick(*transistors, template, notes, f"the transistors at {corner}")))
    return balances, notes


def worst_crossing(balances):
    return max(balances, key=lambda balance: abs(balance.crossing_diff))


def worst_gap(balances):
    """Corner and code where the model's difference lies furthest from the transistors'."""
    return max(((balance, code) for balance in balances for code in range(CODES)),
               key=lambda item: abs(item[0].model[item[1]] - item[0].transistors[item[1]]))


def compare_lines(balances, notes=()):
    rows = []
    for balance in balances:
        for code in range(CODES):
            model, transistors = 1e3 * balance.model[code], 1e3 * balance.transistors[code]
            rows.append([balance.corner, code, f"{model:.3f}", f"{transistors:.3f}", f"{model - transistors:.3f}"])
    lines = table(BALANCE_HEADER, rows)

    rows = [[balance.corner, f"{balance.crossing_model:.3f}", f"{balance.crossing_transistors:.3f}",
             f"{balance.crossing_diff:+.3f}", "-" if balance.code_model is None else balance.code_model,
             "-" if balance.code_transistors is None else balance.code_transistors] for balance in balances]
    lines += [""] + table(CROSSING_HEADER, rows) + [""]

    worst = worst_crossing(balances)
    balance, code = worst_gap(balances)
    differ = [b.corner for b in balances if b.code_model is None or b.code_model != b.code_transistors]
    lines.append(f"worst_crossing_diff_codes = {worst.crossing_diff:+.3f} at {worst.corner}")
    lines.append(f"worst_difference_gap_mv = {1e3 * (balance.model[code] - balance.transistors[code]):+.3f} "
                 f"at {balance.corner} code {code}")
    lines.append(f"picks_differ = {', '.join(differ) if differ else 'none'}")
    return lines + list(notes)


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunsError(f"cannot read {path}: {error}") from None


def table_rows(lines, header, path):
    """Rows under the line that reads exactly header, up to the first blank line."""
    starts = [i for i, line in enumerate(lines) if line.split() == header]
    if len(starts) != 1:
        raise RunsError(f"{path}: the table headed {' '.join(header)} is not there once")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        row = line.split()
        if len(row) != len(header):
            raise RunsError(f"{path}: {line.strip()!r} does not have {len(header)} fields")
        rows.append(row)
    return rows


def recorded_number(text, path):
    value = number(text)
    if value is None:
        raise RunsError(f"{path}: {text!r} is not a finite number")
    return value


def optional_number(text, path):
    """A reading the model leaves out above the detector's curve is written empty or as -."""
    return None if text in ("", "-") else recorded_number(text, path)


def recorded_code(text, path):
    if text == "-":
        return None
    value = recorded_number(text, path)
    if value != int(value) or not 0 <= value < CODES:
        raise RunsError(f"{path}: {text!r} is not a code")
    return int(value)


def read_compare(path):
    """Balances from a recorded comparison, as written by compare_lines."""
    lines = read_lines(path)

    differences = {}
    for corner, code, model, transistors, _ in table_rows(lines, BALANCE_HEADER, path):
        code = recorded_code(code, path)
        if code is None or (corner, code) in differences:
            raise RunsError(f"{path}: {corner} code {code} is missing or repeated")
        differences[(corner, code)] = (recorded_number(model, path), recorded_number(transistors, path))

    balances = []
    for corner, model, transistors, _, code_model, code_transistors in table_rows(lines, CROSSING_HEADER, path):
        missing = [code for code in range(CODES) if (corner, code) not in differences]
        if missing:
            raise RunsError(f"{path}: {corner} lacks codes {missing}")
        model_mv, transistors_mv = np.array([differences.pop((corner, code)) for code in range(CODES)]).T
        balances.append(Balance(corner, 1e-3 * model_mv, 1e-3 * transistors_mv, recorded_number(model, path),
                                recorded_number(transistors, path), recorded_code(code_model, path),
                                recorded_code(code_transistors, path)))
    if not balances or differences:
        raise RunsError(f"{path}: the crossing table lacks corners {sorted({corner for corner, _ in differences})}")
    return balances


AGREEMENT_FIGURES = ["pout_dbm", "drain_eff_pct", "h3_dbc", "vd_peak_v", "reading_v"]
AGREEMENT_HEADER = ["corner", "code", "figure", "model", "transistors", "model_minus_transistors"]
PAIR_HEADER = ["corner", "ron_ohm", "transition_loss_mw", "transition_ps", "reference_pout_dbm"]
MODEL_HEADER = ["corner", "code", "pout_dbm", "drain_eff_pct", "h3_dbc", "vd_peak_v", "reading_v"]
PRINTED = re.compile(r"^(\w+) = (\S+)$")


def printed_figures(path):
    """name = value lines of a command bench's log; a name printed twice or a value that is no number fails."""
    lines = read_lines(path)
    figures = {}
    for line in lines:
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise RunsError(f"{path}: {name} printed twice")
        figures[name] = recorded_number(text, path)
    return figures


def model_codes(path):
    """The model's table against code, as the trim bench writes it, every code once."""
    lines = read_lines(path)
    if not lines or lines[0].split(",") != MODEL_HEADER[1:]:
        raise RunsError(f"{path}: header is not {','.join(MODEL_HEADER[1:])}")
    rows = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(MODEL_HEADER) - 1:
            raise RunsError(f"{path}: {line!r} does not have {len(MODEL_HEADER) - 1} fields")
        code = recorded_code(fields[0], path)
        if code is None or code in rows:
            raise RunsError(f"{path}: code {fields[0]} is missing or repeated")
        rows[code] = [recorded_number(field, path) for field in fields[1:-1]] + [optional_number(fields[-1], path)]
    if sorted(rows) != list(range(CODES)):
        raise RunsError(f"{path}: codes {sorted(set(range(CODES)) - set(rows))} are missing")
    return rows


def normal(corners, log_pattern, table_pattern):
    """Model against transistors in normal mode at each corner's picked code, with the model's parameters."""
    if not corners:
        raise RunsError("no corners given")
    results = []
    for corner in corners:
        path = corner_path(log_pattern, corner)
        figures = printed_figures(path)
        wanted = ["code", "model_err_db", "ron_ohm", "transition_loss_mw", "transition_ps", "reference_pout_dbm"]
        wanted += AGREEMENT_FIGURES + [f"model_{name}" for name in AGREEMENT_FIGURES]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise RunsError(f"{path}: {', '.join(missing)} not printed")
        code = recorded_code(f"{figures['code']:g}", path)
        results.append((corner, code, figures, model_codes(corner_path(table_pattern, corner))))
    return results


def normal_lines(results):
    rows = []
    for corner, code, figures, _ in results:
        for name in AGREEMENT_FIGURES:
            model, transistors = figures[f"model_{name}"], figures[name]
            rows.append([corner, code, name, f"{model:.4g}", f"{transistors:.4g}", f"{model - transistors:+.3f}"])
    lines = table(AGREEMENT_HEADER, rows) + [""]
    rows = [[corner, *(f"{figures[name]:.4g}" for name in PAIR_HEADER[1:])] for corner, _, figures, _ in results]
    lines += table(PAIR_HEADER, rows) + [""]
    rows = [[corner, code, *("-" if value is None else f"{value:.4g}" for value in values)]
            for corner, _, _, codes in results for code, values in sorted(codes.items())]
    lines += table(MODEL_HEADER, rows) + [""]
    corner, code, figures, _ = max(results, key=lambda result: result[2]["model_err_db"])
    lines.append(f"worst_model_err_db = {figures['model_err_db']:.3f} at {corner} code {code}")
    return lines


def read_model_codes(path):
    """{corner: {code: {figure: value}}} from the model's table of a recorded normal-mode comparison."""
    lines = read_lines(path)
    tables = {}
    for row in table_rows(lines, MODEL_HEADER, path):
        code = recorded_code(row[1], path)
        if code is None or code in tables.get(row[0], {}):
            raise RunsError(f"{path}: {row[0]} code {row[1]} is missing or repeated")
        values = [recorded_number(x, path) for x in row[2:-1]] + [optional_number(row[-1], path)]
        tables.setdefault(row[0], {})[code] = dict(zip(MODEL_HEADER[2:], values))
    for corner, codes in tables.items():
        if sorted(codes) != list(range(CODES)):
            raise RunsError(f"{path}: {corner} lacks codes {sorted(set(range(CODES)) - set(codes))}")
    if not tables:
        raise RunsError(f"{path}: no model table")
    return tables


CODE_FIGURES = ["pout_dbm", "drain_eff_pct", "h3_dbc", "vd_peak_v", "supply_mw", "drain_mw", "vdet_v",
                "vdet_ref_v", "msb_min_v"]


def codes(runs, corners):
    """Driver figures at every code of each corner."""
    rows = []
    for corner in corners:
        for code in range(CODES):
            driver = find(runs, "driver", corner, code=code)
            rows.append([corner, code] + [f"{figure(driver, name):.4g}" for name in CODE_FIGURES])
    return table(["corner", "code"] + CODE_FIGURES, rows)


GAP_FIGURES = ["pout_dbm", "drain_eff_pct", "h3_dbc"]
GAP_HEADER = ["corner", "figure", "rms", "largest", "at_code"]


def model_gaps(model_tables, runs, corners):
    """Model minus transistors at every code: rms and the largest magnitude, for each corner and over all."""
    rows, every = [], {name: [] for name in GAP_FIGURES}
    for corner in corners:
        if corner not in model_tables:
            raise RunsError(f"the model has no table at {corner}")
        for name in GAP_FIGURES:
            gaps = np.array([model_tables[corner][code][name] - figure(find(runs, "driver", corner, code=code), name)
                             for code in range(CODES)])
            every[name] += [(gap, corner, code) for code, gap in enumerate(gaps)]
            worst = int(np.argmax(np.abs(gaps)))
            rows.append([corner, name, f"{np.sqrt(np.mean(gaps ** 2)):.3g}", f"{gaps[worst]:+.3g}", worst])
    for name in GAP_FIGURES:
        gaps = np.array([gap for gap, _, _ in every[name]])
        gap, corner, code = max(every[name], key=lambda item: abs(item[0]))
        rows.append(["all", name, f"{np.sqrt(np.mean(gaps ** 2)):.3g}", f"{gap:+.3g}", f"{code}@{corner}"])
    return table(GAP_HEADER, rows)


def numbers(text):
    return [float(x) for x in text.split(",") if x]


def names(text):
    return [x for x in text.split(",") if x]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m skitra.runs")
    commands = parser.add_subparsers(dest="command", required=True)
    tuned = commands.add_parser("tuned")
    tuned.add_argument("file")
    tuned.add_argument("corner")
    tuned.add_argument("--neighbours", action="store_true")
    kh = commands.add_parser("window")
    kh.add_argument("file")
    kh.add_argument("--corners", type=names, required=True)
    kh.add_argument("--kh", type=numbers, required=True)
    kh.add_argument("--cm-corners", type=names, default=[])
    cross = commands.add_parser("crossings")
    cross.add_argument("file")
    cross.add_argument("--corners", type=names, required=True)
    cross.add_argument("--short-corners", type=names, default=[])
    against = commands.add_parser("compare")
    against.add_argument("--corners", type=names, required=True)
    against.add_argument("--model", required=True)
    against.add_argument("--transistors", required=True)
    against.add_argument("--template", default=tester.TEMPLATE)
    driver = commands.add_parser("normal")
    driver.add_argument("--corners", type=names, required=True)
    driver.add_argument("--log", required=True)
    driver.add_argument("--table", required=True)
    driver_codes = commands.add_parser("codes")
    driver_codes.add_argument("file")
    driver_codes.add_argument("--corners", type=names, required=True)
    gaps = commands.add_parser("gaps")
    gaps.add_argument("file", help="driver printout at every code")
    gaps.add_argument("--model", required=True, help="recorded comparison with the model's tables")
    gaps.add_argument("--corners", type=names, required=True)
    args = parser.parse_args(argv[1:])

    try:
        if args.command == "normal":
            print("\n".join(normal_lines(normal(args.corners, args.log, args.table))))
            return
        if args.command == "compare":
            balances, notes = compare(args.corners, args.model, args.transistors, tester.read_template(args.template))
            print("\n".join(compare_lines(balances, notes)))
            return
        with open(args.file) as source:
            runs = parse(source)
        if args.command == "tuned":
            code = tuned_code(runs, args.corner)
            print(",".join(str(c) for c in neighbours(code)) if args.neighbours else code)
        elif args.command == "window":
            print("\n".join(window(runs, args.corners, args.kh, args.cm_corners)))
        elif args.command == "crossings":
            print("\n".join(crossings(runs, args.corners, args.short_corners)))
        elif args.command == "gaps":
            print("\n".join(model_gaps(read_model_codes(args.model), runs, args.corners)))
        else:
            print("\n".join(codes(runs, args.corners)))
    except (OSError, RunsError, tester.TesterError) as error:
        sys.exit(f"runs: {error}")


if __name__ == "__main__":
    main(sys.argv)
