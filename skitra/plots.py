"""Plots for the documents, from the recorded runs in doc/runs/.

Run: python3 -m skitra.plots (writes doc/trim_sweep.png).
"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from skitra import sweep

RUNS = Path("doc/runs")


def trim_sweep(path=Path("doc/trim_sweep.png")):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in ("ss_cold", "tt", "ff_cold"):
        readings = sweep.read(RUNS / f"trim_sweep_{corner}.txt")
        trim, tank = readings[("trimmode", corner)], readings[("tank", corner)]
        codes = sorted(trim)
        top.plot(codes, [trim[c]["rfout_mv"] for c in codes], marker="o", label=corner)
        bottom.plot(codes, [tank[c]["fres_err_pct"] for c in codes], marker="o", label=corner)
    top.set_ylabel("trim-mode rfout (mV peak)")
    bottom.set_ylabel("zero-phase resonance error (%)")
    bottom.axhspan(-3, 3, color="0.9")
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.set_xlabel("code")
    top.legend()
    top.set_title("Trim mode on the schematic, make trim-sweep")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    trim_sweep()
