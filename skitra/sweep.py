"""Summary of a trim-mode sweep: readings, zero-phase codes and the fitted pick.

Reads the printout of the trimmode and tank benches at every code, as
written by `make trim-sweep`. Run: python3 -m skitra.sweep FILE
"""

import re
import sys

import numpy as np

from skitra import detector
from skitra.trim import CODES, TrimError, fit_vertex, pick

LINE = re.compile(r"^(trimmode|tank) (\S+) code=([0-9.]+): (.*)$")


def read(path):
    readings = {}
    for line in open(path):
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, code, figures = match.groups()
        values = dict(pair.split("=", 1) for pair in figures.split(", "))
        readings.setdefault((bench, corner), {})[int(float(code))] = {k: float(v) for k, v in values.items()}
    return readings


def summary(readings):
    lines = []
    corners = sorted({corner for _, corner in readings})
    for corner in corners:
        trim = readings.get(("trimmode", corner), {})
        tank = readings.get(("tank", corner), {})
        codes = sorted(set(trim) & set(tank))
        if codes != list(range(CODES)):
            raise TrimError(f"{corner}: readings of both benches are needed at every code, found {codes}")
        lines.append(f"corner {corner}")
        lines.append("code  rfout_mv  vdet_minus_ref_mv  fres_err_pct")
        for code in codes:
            t, k = trim[code], tank[code]
            lines.append(f"{code:4d}  {t['rfout_mv']:8.2f}  {1e3 * (t['vdet_v'] - t['vdet_ref_v']):17.2f}  {k['fres_err_pct']:12.3f}")
        nearest = min(codes, key=lambda c: abs(tank[c]["fres_err_pct"]))
        vertex = fit_vertex(codes, [trim[c]["rfout_mv"] for c in codes])
        chosen = pick(vertex)
        lines.append(f"zero_phase_code = {nearest}")
        lines.append(f"fit_vertex = {vertex:.2f}")
        lines.append(f"fit_code = {chosen}")
        lines.append(f"fit_code_fres_err_pct = {tank[chosen]['fres_err_pct']:.3f}")
        lines += detector_fit(trim, tank, codes)
    return lines


def detector_fit(trim, tank, codes):
    """The same fit on the detector readings, converted through the curve taken at tt."""
    reading = np.array([trim[c]["vdet_v"] - trim[c]["vdet_ref_v"] for c in codes])
    try:
        power = detector.to_dbm(detector.load_curve(), reading)
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        vertex = fit_vertex(codes, amplitude)
        chosen = pick(vertex)
    except (detector.DetectorError, TrimError) as error:
        return [f"detector_fit: not made, {error}"]
    return [f"detector_fit_vertex = {vertex:.2f}", f"detector_fit_code = {chosen}",
            f"detector_fit_code_fres_err_pct = {tank[chosen]['fres_err_pct']:.3f}"]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m skitra.sweep FILE")
    try:
        print("\n".join(summary(read(argv[1]))))
    except (OSError, TrimError, KeyError, ValueError) as error:
        sys.exit(f"sweep: {error}")


if __name__ == "__main__":
    main(sys.argv)
