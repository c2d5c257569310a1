"""Trim pick from trim-mode amplitudes against code.

1/|Z|^2 of the tank is quadratic in its capacitance, and so in code, so the
readings are fitted as 1/V^2 against code and the vertex gives the pick.
"""

import math

import numpy as np

CODES = 16
FLAT = 0.01


class TrimError(ValueError):
    pass


def fit_vertex(codes, amplitudes):
    codes = np.asarray(codes, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if codes.ndim != 1 or codes.shape != amplitudes.shape or codes.size < 4:
        raise TrimError("need at least four readings, one per code")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(amplitudes))):
        raise TrimError("non-finite reading")
    if np.any(amplitudes <= 0):
        raise TrimError("amplitudes must be positive")
    if len(set(codes.tolist())) != codes.size:
        raise TrimError("a code is read twice")
    if amplitudes.max() - amplitudes.min() < FLAT * amplitudes.max():
        raise TrimError("flat record")
    curvature, slope, _ = np.polyfit(codes, 1 / amplitudes**2, 2)
    if curvature <= 0:
        raise TrimError("convex record: the readings dip instead of peaking")
    return -slope / (2 * curvature)


def pick(vertex):
    """Nearest code inside the range; a vertex more than one step outside fails the die."""
    if not math.isfinite(vertex) or vertex < -1 or vertex > CODES:
        raise TrimError(f"vertex {vertex:.2f} lies more than one step outside 0 to {CODES - 1}")
    return int(min(max(round(vertex), 0), CODES - 1))
