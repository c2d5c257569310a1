"""Driver model, trim-mode part: the detector record a die gives at test.

The injector steers its tail current I between dp and dn, a differential
square wave of +-I/2, so the drains see a fundamental of 2I/pi. The
secondary then carries |Zt(f, code)| 2I/pi, where Zt is the transimpedance
from the drains to rfout from the tank's AC run at that code, and the
detector turns that power into a reading through its curve at the corner.
"""

import math

import numpy as np

from skitra import detector, measure

F0 = 1.8e9
TRIM_FREQUENCIES = (1.71e9, 1.89e9)
CODES = 16
RLOAD = 50.0


class ModelError(ValueError):
    pass


def injector_fundamental(tail_a):
    """Peak differential drive current at the carrier."""
    if not tail_a > 0:
        raise ModelError("injector tail current must be positive")
    return 2 * tail_a / math.pi


def transimpedance_at(f, zt, freq):
    """Complex rfout per ampere of differential drive, interpolated at freq."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= freq <= f[-1]:
        raise ModelError(f"{freq / 1e9:.3f} GHz lies outside the tank sweep")
    return complex(np.interp(freq, f, np.real(zt)), np.interp(freq, f, np.imag(zt)))


def rfout_power_dbm(zt_at_freq, tail_a):
    amplitude = abs(zt_at_freq) * injector_fundamental(tail_a)
    return measure.dbm(measure.load_power(amplitude, RLOAD))


def detector_reading(curve, power_dbm):
    """Reading (vdet - vdet_ref) for a delivered power, from the curve at the corner."""
    readings, powers = curve
    if not powers[0] <= power_dbm <= powers[-1]:
        raise ModelError(f"{power_dbm:.2f} dBm lies outside the detector curve "
                         f"({powers[0]:.1f} to {powers[-1]:.1f} dBm)")
    return float(np.interp(power_dbm, powers, readings))


def trim_record(tank, tail_a, curve, vdet_ref_v):
    """Rows (code, freq_hz, vdet_v, vdet_ref_v) for every code at both frequencies.

    tank maps each code to (f, zt), the transimpedance sweep of its AC run.
    """
    if sorted(tank) != list(range(CODES)):
        raise ModelError(f"tank runs are needed at codes 0 to {CODES - 1}")
    rows = []
    for code in range(CODES):
        f, zt = tank[code]
        for freq in TRIM_FREQUENCIES:
            power = rfout_power_dbm(transimpedance_at(f, zt, freq), tail_a)
            rows.append((code, freq, vdet_ref_v + detector_reading(curve, power), vdet_ref_v))
    return rows


def write_record(rows, path):
    lines = ["code,freq_hz,vdet_v,vdet_ref_v"]
    lines += [f"{code},{freq:.6g},{vdet:.6f},{ref:.6f}" for code, freq, vdet, ref in rows]
    path.write_text("\n".join(lines) + "\n")


def zero_phase_code(codes, fres_hz, f0=F0):
    """Code, continuous, at which the zero-phase resonance passes f0.

    1/f^2 is linear in the tank capacitance and so nearly linear in code,
    so the crossing is interpolated in 1/f^2 between the neighbouring codes.
    """
    codes = np.asarray(codes, dtype=float)
    inverse = 1 / np.asarray(fres_hz, dtype=float) ** 2
    if codes.size < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(inverse) <= 0):
        raise ModelError("resonance must fall with code")
    target = 1 / f0**2
    index = int(np.clip(np.searchsorted(inverse, target) - 1, 0, codes.size - 2))
    share = (target - inverse[index]) / (inverse[index + 1] - inverse[index])
    return float(codes[index] + share * (codes[index + 1] - codes[index]))


def step_inv_f2(codes, fres_hz, f0=F0):
    """Change of 1/f^2 per code relative to 1/f0^2, by a straight-line fit."""
    codes = np.asarray(codes, dtype=float)
    inverse = 1 / np.asarray(fres_hz, dtype=float) ** 2
    if codes.size < 2:
        raise ModelError("need at least two codes")
    slope = np.polyfit(codes, inverse, 1)[0]
    return float(slope * f0**2)
