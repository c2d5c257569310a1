"""Plots for the documents, from the recorded runs in doc/runs/.

Run: python3 -m skitra.plots [trim_balance] [model_compare]
(writes doc/NAME.png, every plot when none is named).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from skitra import runs, sweep, tester

RUNS = Path("doc/runs")
CORNERS = ("ss_hot", "ss_cold", "tt", "ff_cold")


def trim_balance(path=Path("doc/trim_balance.png")):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    codes = np.arange(tester.CODES)
    for corner in CORNERS:
        trim, tank = sweep.complete(sweep.read(RUNS / f"trim_records_{corner}.txt"), corner)
        low, high = sweep.readings_of(trim)
        line, = top.plot(codes, 1e3 * (low - high), marker="o", label=corner)
        top.axvline(tester.crossing(low - high), color=line.get_color(), linewidth=0.8, linestyle="--")
        bottom.plot(codes, [tank[code]["fres_err_pct"] for code in codes], marker="o", label=corner)
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("1.71 minus 1.89 GHz (mV)")
    bottom.set_ylabel("zero-phase error (%)")
    bottom.axhspan(-3, 3, color="0.9")
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.legend(loc="upper right")
    top.set_title("Trim mode on the schematic, make trim-records", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def recorded_commit(path):
    match = re.match(r"# recorded by make [\w-]+ at commit (\w+)", Path(path).read_text())
    if not match:
        raise runs.RunsError(f"{path} does not begin with the make target and commit it was recorded at")
    return match.group(1)


def model_compare(path=Path("doc/model_compare.png"), source=RUNS / "model_compare.txt"):
    balances = runs.read_compare(source)
    commit = recorded_commit(source)
    figure, axes = plt.subplots(figsize=(6, 4))
    codes = np.arange(tester.CODES)
    for number, balance in enumerate(balances):
        # colours follow trim_balance's corner order
        colour = f"C{CORNERS.index(balance.corner) if balance.corner in CORNERS else len(CORNERS) + number}"
        axes.plot(codes, 1e3 * balance.model, color=colour, label=balance.corner)
        axes.plot(codes, 1e3 * balance.transistors, linestyle="none", marker="o", markersize=4, color=colour)
        axes.plot(balance.crossing_model, 0, marker="|", markersize=14, markeredgewidth=2, color=colour)
        axes.plot(balance.crossing_transistors, 0, marker="x", markersize=8, markeredgewidth=1.5, color=colour)
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("1.71 minus 1.89 GHz (mV)")
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Model: lines, crossing |. Transistors: dots, crossing x.\n"
                   f"make model-compare at {commit}, pair and bank extracted, rest schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


PLOTS = {"trim_balance": trim_balance, "model_compare": model_compare}


def main(argv):
    unknown = [name for name in argv if name not in PLOTS]
    if unknown:
        sys.exit(f"plots: unknown plot {', '.join(unknown)}, choose from {', '.join(PLOTS)}")
    try:
        for name in argv or PLOTS:
            PLOTS[name]()
    except (OSError, runs.RunsError, sweep.SweepError, tester.TesterError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
