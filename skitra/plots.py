"""Plots for the documents, from the recorded runs in doc/runs/.

Run: python3 -m skitra.plots (writes doc/trim_balance.png).
"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from skitra import sweep, tester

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


if __name__ == "__main__":
    trim_balance()
