"""Impedance of the decoupling unit from the decap_ac bench's sweeps, and the driver with it.

Run after the deck as: python3 -m skitra.decap (reads $SIGNOFF_DIR).
     python3 -m skitra.decap compare QUASI_STATIC WITH_ESR --runs CORNER:CODE,...
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from skitra import measure, runs

FREQUENCIES = {"1g8": 1.8e9, "3g6": 3.6e9}
ESR_FREQUENCY = "3g6"
SUPPLIES = ["pa", "dd"]
PARTS = ["unit", "direct", "damped"]
UNITS = {"pa": "xpa", "dd": "xdd"}
CORE = Path("spice/skitra_core.spice")
CORE_SUPPLIES = {"vdd_pa": "pa", "vdd": "dd"}
COLUMNS = [f"{supply}_{part}_{axis}" for supply in SUPPLIES for part in PARTS for axis in ["re", "im"]]
MOS = re.compile(r"^(x\S*)\s.*\bsky130_fd_pr__nfet_01v8\b", re.IGNORECASE)


def read_sweep(path):
    """Complex impedance of each supply's unit and of its direct and damped branches against frequency."""
    f, w = measure.read_wrdata(path, COLUMNS)
    if not all(np.all(np.isfinite(column)) for column in [f, *w.values()]):
        raise measure.MeasureError(f"{path.name}: non-finite number")
    return f, {f"{supply}_{part}": w[f"{supply}_{part}_re"] + 1j * w[f"{supply}_{part}_im"]
               for supply in SUPPLIES for part in PARTS}


def impedance_at(f, z, freq):
    if not f[0] <= freq <= f[-1]:
        raise measure.MeasureError(f"{freq / 1e9:g} GHz lies outside the sweep")
    return complex(np.interp(freq, f, z.real), np.interp(freq, f, z.imag))


def series_rc(z, freq):
    """Equivalent series resistance and capacitance of an impedance at one frequency."""
    if z.imag >= 0:
        raise measure.MeasureError(f"impedance {z:.4g} ohm at {freq / 1e9:g} GHz is not capacitive")
    return z.real, -1 / (2 * math.pi * freq * z.imag)


def decap_instances(netlist):
    """MOS instances of skitra_decap in a netlist."""
    names = []
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "skitra_decap"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and (match := MOS.match(line)):
            names.append(match.group(1).lower())
    if not names:
        raise measure.MeasureError(f"{netlist.name}: no MOS instance in skitra_decap")
    return names


def core_units(netlist):
    """Number of skitra_decap units on each supply of skitra_core."""
    counts = dict.fromkeys(SUPPLIES, 0)
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "skitra_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) == 4 and words[3] == "skitra_decap":
            if words[1] not in CORE_SUPPLIES or words[2] != "vss":
                raise measure.MeasureError(f"{netlist.name}: {words[0]} sits between {words[1]} and {words[2]}")
            counts[CORE_SUPPLIES[words[1]]] += 1
    if not all(counts.values()):
        raise measure.MeasureError(f"{netlist.name}: no skitra_decap on a supply of skitra_core ({counts})")
    return counts


def check_altered(folder):
    """Every MOS instance of both units must have been switched to the non-quasi-static model."""
    try:
        altered = set((folder / "nqs_instances.txt").read_text().lower().split())
    except OSError as error:
        raise measure.MeasureError(f"cannot read nqs_instances.txt: {error}") from None
    expected = {f"{unit}.{name}" for unit in UNITS.values() for name in decap_instances(folder / "cells.spice")}
    if altered != expected:
        missing = ", ".join(sorted(expected - altered)) or "none"
        extra = ", ".join(sorted(altered - expected)) or "none"
        raise measure.MeasureError(f"non-quasi-static instances differ from the cell: missing {missing}, unknown {extra}")


def figures(folder, core=CORE):
    check_altered(folder)
    units = core_units(core)
    sweeps = {model: read_sweep(folder / f"decap_{model}.txt") for model in ["qs", "nqs"]}
    result = {f"core_{supply}_units": units[supply] for supply in SUPPLIES}
    for supply in SUPPLIES:
        for label, freq in FREQUENCIES.items():
            values = {}
            for model, (f, z) in sweeps.items():
                values[model] = {part: impedance_at(f, z[f"{supply}_{part}"], freq) for part in PARTS}
            for group, scale in [("unit", 1), ("core", 1 / units[supply])]:
                series = {model: series_rc(scale * values[model]["unit"], freq) for model in values}
                for model in values:
                    result[f"{group}_{supply}_{label}_z_{model}_ohm"] = scale * abs(values[model]["unit"])
                for model in values:
                    result[f"{group}_{supply}_{label}_r_{model}_ohm"] = series[model][0]
                for model in values:
                    result[f"{group}_{supply}_{label}_c_{model}_pf"] = 1e12 * series[model][1]
            for part in ["direct", "damped"]:
                for model in values:
                    result[f"{part}_{supply}_{label}_r_{model}_ohm"] = values[model][part].real

        # series resistance that the quasi-static model leaves out, for each branch
        for part in ["direct", "damped"]:
            added = (result[f"{part}_{supply}_{ESR_FREQUENCY}_r_nqs_ohm"]
                     - result[f"{part}_{supply}_{ESR_FREQUENCY}_r_qs_ohm"])
            result[f"{part}_{supply}_added_ohm"] = added

        unit_qs = result[f"unit_{supply}_{ESR_FREQUENCY}_r_qs_ohm"]
        unit_nqs = result[f"unit_{supply}_{ESR_FREQUENCY}_r_nqs_ohm"]
        if not unit_nqs > unit_qs + 1e-3 * result[f"unit_{supply}_{ESR_FREQUENCY}_z_qs_ohm"]:
            raise measure.MeasureError(f"unit at {supply}: the non-quasi-static run adds no series resistance")
    return result


DRIVER_FIGURES = ["pout_dbm", "h2_dbc", "h3_dbc", "vdd_exc_mv", "vdd_pa_exc_mv"]


def compare(quasi_static, with_esr, points):
    """Driver figures with the quasi-static decoupling and with its series resistance, at each corner and code."""
    rows = []
    for corner, code in points:
        before = runs.find(quasi_static, "driver", corner, code=code)
        after = runs.find(with_esr, "driver", corner, code=code)
        for name in DRIVER_FIGURES:
            a, b = runs.figure(before, name), runs.figure(after, name)
            rows.append([corner, code, name, f"{a:.4g}", f"{b:.4g}", f"{b - a:+.3g}"])
    return runs.table(["corner", "code", "figure", "quasi_static", "with_esr", "change"], rows)


def points(text):
    result = []
    for item in text.split(","):
        corner, _, code = item.partition(":")
        if not corner or not code.isdigit():
            raise argparse.ArgumentTypeError(f"expected CORNER:CODE, found {item!r}")
        result.append((corner, int(code)))
    return result


def read_printout(path):
    with open(path) as source:
        return runs.parse(source)


def main(argv):
    if len(argv) == 1:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        try:
            result = figures(folder)
        except (measure.MeasureError, OSError) as error:
            sys.exit(f"decap_ac: {error}")
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        return

    parser = argparse.ArgumentParser(prog="python3 -m skitra.decap")
    commands = parser.add_subparsers(dest="command", required=True)
    against = commands.add_parser("compare")
    against.add_argument("quasi_static", help="driver printout with skitra_decap from spice/")
    against.add_argument("with_esr", help="driver printout with benches/skitra_decap_esr.spice")
    against.add_argument("--runs", type=points, required=True)
    args = parser.parse_args(argv[1:])
    try:
        lines = compare(read_printout(args.quasi_static), read_printout(args.with_esr), args.runs)
    except (OSError, runs.RunsError) as error:
        sys.exit(f"decap: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
