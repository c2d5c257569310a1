"""Tables from the printouts of recorded `signoff sim` runs: the transformer window, the crossings and the
driver at every code.

Run: python3 -m skitra.runs {tuned,window,crossings,codes} FILE ...
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass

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
    sweep = commands.add_parser("codes")
    sweep.add_argument("file")
    sweep.add_argument("--corners", type=names, required=True)
    args = parser.parse_args(argv[1:])

    try:
        with open(args.file) as source:
            runs = parse(source)
        if args.command == "tuned":
            code = tuned_code(runs, args.corner)
            print(",".join(str(c) for c in neighbours(code)) if args.neighbours else code)
        elif args.command == "window":
            print("\n".join(window(runs, args.corners, args.kh, args.cm_corners)))
        elif args.command == "crossings":
            print("\n".join(crossings(runs, args.corners, args.short_corners)))
        else:
            print("\n".join(codes(runs, args.corners)))
    except (OSError, RunsError) as error:
        sys.exit(f"runs: {error}")


if __name__ == "__main__":
    main(sys.argv)
