"""Plots for the documents, from the recorded runs in doc/runs/ and from one driver run.

Run: python3 -m skitra.plots                      (every plot drawn from doc/runs/)
     python3 -m skitra.plots driver-sweep
     python3 -m skitra.plots model-compare
     python3 -m skitra.plots waveforms RUN_FOLDER --run "make waveforms, commit ..."
     python3 -m skitra.plots wake RUN_FOLDER --run "make wake-plot, commit ..."
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from skitra import measure, post, runs, sweep, tester

RUNS = Path("doc/runs")
DOC = Path("doc")
CORNERS = ("ss_hot", "ss_cold", "tt", "ff_cold")
COLOURS = dict(zip(CORNERS, ("C0", "C1", "C2", "C3")))
DPI = 80

HEADER = re.compile(r"^# recorded by (make [\w-]+) (?:on|at) commit (\w+(?:\+changes)?)")
LEVEL = re.compile(r"^vdet_(m?)(\d+)dbm$")
TEMPS = {-20.0: ":", 25.0: "-", 85.0: "--"}
WAVE_CYCLES = 4


class PlotError(ValueError):
    pass


def source_of(printout, target):
    """Make target and commit of a recorded printout, from its header or else from git."""
    lines = Path(printout).read_text().splitlines()
    match = HEADER.match(lines[0]) if lines else None
    if match:
        return f"{match[1]}, commit {match[2]}"
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(printout)],
                            capture_output=True, text=True)
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise PlotError(f"{printout}: no header and no commit that recorded it")
    return f"{target}, commit {commit}"


# trim records

def trim_corner(corner, folder=RUNS):
    trim, tank = sweep.complete(sweep.read(folder / f"trim_records_{corner}.txt"), corner)
    low, high = sweep.readings_of(trim)
    return low, high, tank


def fused_codes(folder=RUNS, template=tester.TEMPLATE):
    """Code the tester fuses at each corner, from the transistor trim records."""
    template = tester.read_template(template)
    codes = {}
    for corner in CORNERS:
        low, high, _ = trim_corner(corner, folder)
        codes[corner] = tester.trim(low, high, template).code
    return codes


def trim_balance(path=DOC / "trim_balance.png", folder=RUNS):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    codes = np.arange(tester.CODES)
    fused = fused_codes(folder)
    for corner in CORNERS:
        low, high, tank = trim_corner(corner, folder)
        error = np.array([tank[code]["fres_err_pct"] for code in codes])
        colour = COLOURS[corner]
        top.plot(codes, 1e3 * (low - high), marker="o", color=colour, label=corner)
        top.axvline(tester.crossing(low - high), color=colour, linewidth=0.8, linestyle="--")
        bottom.plot(codes, error, marker="o", color=colour, label=corner)

        pick = fused[corner]
        for axis, values in ((top, 1e3 * (low - high)), (bottom, error)):
            axis.plot(pick, values[pick], marker="*", markersize=15, color=colour, markeredgecolor="k", zorder=3)
    bottom.plot([], [], marker="*", markersize=12, color="w", markeredgecolor="k", linestyle="none",
                label="code fused")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("1.71 minus 1.89 GHz (mV)")
    bottom.set_ylabel("zero-phase error (%)")
    bottom.axhspan(-3, 3, color="0.9")
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.legend(loc="upper right", fontsize=8)
    source = source_of(folder / "trim_records_tt.txt", "make trim-records")
    top.set_title(f"Trim mode and tank, pair and bank extracted\n{source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# driver at every code

SWEEP_PANELS = (("pout_dbm", "output power (dBm)", 10), ("drain_eff_pct", "drain efficiency (%)", 30),
                ("h3_dbc", "third harmonic (dBc)", -25))


def sweep_figures(printout, corners=CORNERS, names=tuple(name for name, _, _ in SWEEP_PANELS)):
    """{corner: {name: array over codes 0 to 15}} from a driver printout, which must hold every code."""
    parsed = runs.parse(Path(printout).read_text().splitlines())
    figures = {}
    for corner in corners:
        found = [runs.find(parsed, "driver", corner, code=code) for code in range(tester.CODES)]
        figures[corner] = {name: np.array([runs.figure(run, name) for run in found]) for name in names}
    return figures


def model_sweep(comparison=RUNS / "model_compare.txt"):
    """The model's figures against code at each corner, in the form sweep_figures returns."""
    tables = runs.read_model_codes(comparison)
    return {corner: {name: np.array([codes[code][name] for code in range(tester.CODES)])
                     for name, _, _ in SWEEP_PANELS} for corner, codes in tables.items()}


def driver_sweep(path=DOC / "driver_sweep.png", printout=RUNS / "driver_sweep.txt", model=None,
                 model_source=None, folder=RUNS):
    """Output power, drain efficiency and third harmonic against code, transistors solid and the model dashed.

    model takes the form that sweep_figures returns, for some or all of the corners and figures.
    """
    transistors = sweep_figures(printout)
    fused = fused_codes(folder)
    codes = np.arange(tester.CODES)
    figure, axes = plt.subplots(len(SWEEP_PANELS), 1, figsize=(6, 7.5), sharex=True)
    for axis, (name, label, limit) in zip(axes, SWEEP_PANELS):
        for corner in CORNERS:
            colour = COLOURS[corner]
            values = transistors[corner][name]
            axis.plot(codes, values, marker="o", markersize=4, color=colour, label=corner)
            axis.plot(fused[corner], values[fused[corner]], marker="*", markersize=15, color=colour,
                      markeredgecolor="k", zorder=3)
            if model and name in model.get(corner, {}):
                axis.plot(codes, model[corner][name], color=colour, linestyle="--")
        axis.axhline(limit, color="0.5", linewidth=0.8)
        axis.set_ylabel(label)
    legend = axes[1]
    legend.plot([], [], marker="*", markersize=12, color="w", markeredgecolor="k", linestyle="none",
                label="code fused")
    if model:
        legend.plot([], [], color="0.3", linestyle="--", label="model")
    legend.legend(loc="lower left", fontsize=8, ncol=3)
    axes[-1].set_xlabel("code")
    title = f"Driver, pair and bank extracted, grey lines at the limits\n{source_of(printout, 'make driver-sweep')}"
    if model_source:
        title += f"\nmodel (dashed) from {model_source}"
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# model's trim record against the transistors'

def model_compare(path=DOC / "model_compare.png", comparison=RUNS / "model_compare.txt"):
    balances = runs.read_compare(comparison)
    figure, axes = plt.subplots(figsize=(6, 4))
    codes = np.arange(tester.CODES)
    for number, balance in enumerate(balances):
        colour = COLOURS.get(balance.corner, f"C{len(CORNERS) + number}")
        axes.plot(codes, 1e3 * balance.model, color=colour, label=balance.corner)
        axes.plot(codes, 1e3 * balance.transistors, linestyle="none", marker="o", markersize=4, color=colour)
        axes.plot(balance.crossing_model, 0, marker="|", markersize=14, markeredgewidth=2, color=colour)
        axes.plot(balance.crossing_transistors, 0, marker="x", markersize=8, markeredgewidth=1.5, color=colour)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("1.71 minus 1.89 GHz (mV)")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Model: lines, crossing |. Transistors: dots, crossing x.\n"
                   f"{source_of(comparison, 'make model-compare')}, pair and bank extracted, rest schematic",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# detector

def detector_curves(printout):
    """{corner: {temp: (levels in dBm, vdet minus vdet_ref in V)}} from a detector printout."""
    curves = {}
    for run in runs.parse(Path(printout).read_text().splitlines()):
        if run.bench != "detector" or "temp" not in run.at:
            continue
        points = sorted((-float(m[2]) if m[1] else float(m[2]), value)
                        for m, value in ((LEVEL.match(name), value) for name, value in run.figures.items()) if m)
        if len(points) < 2:
            raise PlotError(f"detector {run.corner} temp={run.at['temp']:g}: fewer than two levels printed")
        levels, vdet = np.array(points).T
        reading = vdet - runs.figure(run, "vref_v")
        if np.any(np.diff(reading) <= 0):
            raise PlotError(f"detector {run.corner} temp={run.at['temp']:g}: reading does not rise with level")
        curves.setdefault(run.corner, {})[run.at["temp"]] = (levels, reading)
    if not curves:
        raise PlotError(f"{printout}: no detector runs at a set temperature")
    return curves


def same_curves(a, b):
    return a.keys() == b.keys() and all(
        np.array_equal(a[temp][0], b[temp][0]) and np.array_equal(a[temp][1], b[temp][1]) for temp in a)


def corner_groups(curves):
    """Corners whose curves are alike at every temperature, in the order of CORNERS."""
    groups = []
    for corner in [c for c in CORNERS if c in curves] + sorted(set(curves) - set(CORNERS)):
        for group in groups:
            if same_curves(curves[group[0]], curves[corner]):
                group.append(corner)
                break
        else:
            groups.append([corner])
    return groups


def detector_curve(path=DOC / "detector_curve.png", printout=RUNS / "detector_corners.txt"):
    curves = detector_curves(printout)
    figure, axis = plt.subplots(figsize=(6, 4.5))
    for group in corner_groups(curves):
        colour = COLOURS.get(group[0], "0.3")
        for temp, (levels, reading) in sorted(curves[group[0]].items()):
            axis.plot(levels, 1e3 * reading, marker="o", markersize=3, color=colour,
                      linestyle=TEMPS.get(temp, "-."), label=f"{' and '.join(group)}, {temp:g} °C")
    axis.axvspan(4, 12, color="0.92")
    axis.set_yscale("log")
    axis.set_xlabel("power delivered into 50 Ω, level set at the source (dBm)")
    axis.set_ylabel("vdet minus vdet_ref (mV)")
    axis.grid(True, which="both", color="0.85", linewidth=0.5)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    axis.set_title(f"Detector, schematic\n{source_of(printout, 'make bench-corners')}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# waveforms at tt

def last_cycles(folder, cycles=WAVE_CYCLES):
    """Time and the drain and output voltages over the last whole carrier cycles before en falls."""
    t, waves = measure.read_wrdata(Path(folder) / "driver.txt", post.DRIVER_SIGNALS)
    t_end = post.steady_end(post.read_times(Path(folder)))
    t_begin, t_end = measure.window(t, t_end, post.F0, cycles)
    sliced = {name: measure._slice(t, waves[name], t_begin, t_end) for name in ("dp", "dn", "rfout")}
    return sliced["dp"][0], {name: values for name, (_, values) in sliced.items()}


def waveforms(folder, run, path=DOC / "waveforms_tt.png", cycles=WAVE_CYCLES):
    t, waves = last_cycles(folder, cycles)
    ns = 1e9 * (t - t[0])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(ns, waves["dp"], label="dp")
    top.plot(ns, waves["dn"], label="dn")
    top.set_ylabel("drain (V)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(ns, waves["rfout"], color="C2")
    bottom.set_ylabel("rfout (V)")
    bottom.set_xlabel(f"time in the last {cycles} cycles before en falls (ns)")
    for axis in (top, bottom):
        axis.grid(True, color="0.85", linewidth=0.5)
    top.set_title(f"Driver at tt, code 7, 50 Ω load, pair and bank extracted\n{run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# wake run at tt

WAKE_LOGIC = ("ref_clk", "wake", "bias_on", "drive_on", "ready")


def wake(folder, run, path=DOC / "wake_tt.png"):
    t, waves = measure.read_wrdata(Path(folder) / "wake.txt", post.WAKE_SIGNALS)
    us = 1e6 * t
    figure, (logic, reference, drains) = plt.subplots(3, 1, figsize=(6, 6), sharex=True,
                                                      gridspec_kw={"height_ratios": (2, 1, 1.4)})
    swing = max(float(np.max(waves["wake"])), 1e-3)
    for row, name in enumerate(reversed(WAKE_LOGIC)):
        logic.plot(us, row * 1.5 + waves[name] / swing, linewidth=0.8)
    logic.set_yticks([row * 1.5 + 0.5 for row in range(len(WAKE_LOGIC))], list(reversed(WAKE_LOGIC)))
    reference.plot(us, 1e3 * waves["vdet_ref"], color="C2")
    reference.set_ylabel("vdet_ref (mV)")
    drains.plot(us, waves["dp"], linewidth=0.4, label="dp")
    drains.plot(us, waves["dn"], linewidth=0.4, label="dn")
    drains.set_ylabel("drain (V)")
    drains.set_xlabel("time (µs)")
    drains.legend(loc="upper left", fontsize=8)
    for axis in (logic, reference, drains):
        axis.grid(True, color="0.85", linewidth=0.5)
    logic.set_title(f"Wake run at tt, code 7, sequencer rtl with hd buffers, pair and bank extracted\n{run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m skitra.plots")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("driver-sweep")
    commands.add_parser("model-compare")
    wave = commands.add_parser("waveforms")
    wave.add_argument("folder", type=Path)
    wave.add_argument("--run", required=True, help="make target and commit that made the run")
    wake_run = commands.add_parser("wake")
    wake_run.add_argument("folder", type=Path)
    wake_run.add_argument("--run", required=True, help="make target and commit that made the run")
    args = parser.parse_args(argv)
    try:
        if args.command == "waveforms":
            waveforms(args.folder, args.run)
        elif args.command == "wake":
            wake(args.folder, args.run)
        elif args.command == "driver-sweep":
            driver_sweep(model=model_sweep(), model_source=source_of(RUNS / "model_compare.txt", "make model-compare"))
        elif args.command == "model-compare":
            model_compare()
        else:
            trim_balance()
            detector_curve()
            model_compare()
            driver_sweep(model=model_sweep(), model_source=source_of(RUNS / "model_compare.txt", "make model-compare"))
    except (OSError, PlotError, runs.RunsError, measure.MeasureError, sweep.SweepError,
            tester.TesterError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
