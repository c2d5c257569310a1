"""Measurements on simulated waveforms and AC sweeps."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _clean(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError("x and y must be one-dimensional and of equal length")
    if x.size < 3:
        raise MeasureError("too few points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa not strictly increasing")
    return x, y


def window(t, t_end, f0, cycles):
    t_start = t_end - cycles / f0
    if t_start < t[0] or t_end > t[-1] + 1e-15:
        raise MeasureError("window lies outside the record")
    return t_start, t_end


def _slice(t, y, t_start, t_end):
    """Samples inside [t_start, t_end], with both ends interpolated in."""
    inside = (t > t_start) & (t < t_end)
    ts = np.concatenate(([t_start], t[inside], [t_end]))
    ys = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_end, t, y)]))
    return ts, ys


def harmonic(t, v, f0, order, t_end, cycles=10):
    """Complex peak amplitude of harmonic `order` over whole cycles ending at t_end."""
    t, v = _clean(t, v)
    t_start, t_end = window(t, t_end, f0, cycles)
    ts, vs = _slice(t, v, t_start, t_end)
    phasor = np.exp(-2j * math.pi * order * f0 * ts)
    return 2 * np.trapezoid(vs * phasor, ts) / (t_end - t_start)


def average(t, y, t_start, t_end):
    t, y = _clean(t, y)
    if not t[0] <= t_start < t_end <= t[-1] + 1e-15:
        raise MeasureError("window lies outside the record")
    ts, ys = _slice(t, y, t_start, t_end)
    return np.trapezoid(ys, ts) / (t_end - t_start)


def peak(t, v, t_start=None, t_end=None):
    """Largest value over the run, or over [t_start, t_end]."""
    t, v = _clean(t, v)
    keep = np.ones(t.shape, bool)
    if t_start is not None:
        keep &= t >= t_start
    if t_end is not None:
        keep &= t <= t_end
    if not keep.any():
        raise MeasureError("empty window")
    return float(np.max(v[keep]))


def trough(t, v, t_start=None, t_end=None):
    return -peak(t, -np.asarray(v, dtype=float), t_start, t_end)


def excursion(t, v, reference):
    """Lowest and highest departure of v from reference, signed, over the whole record."""
    t, v = _clean(t, v)
    if not np.isfinite(reference):
        raise MeasureError("reference must be finite")
    return float(np.min(v) - reference), float(np.max(v) - reference)


def load_power(vpk, r=50.0):
    """Average power of a sine of peak vpk into r, in watts."""
    if r <= 0:
        raise MeasureError("load must be positive")
    return abs(vpk) ** 2 / (2 * r)


def dbm(watts):
    if not watts > 0:
        raise MeasureError("power must be positive for dBm")
    return 10 * math.log10(watts / 1e-3)


def dbc(harmonic_amplitude, fundamental_amplitude):
    if abs(fundamental_amplitude) == 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(abs(harmonic_amplitude) / abs(fundamental_amplitude))


def drain_efficiency(p_out, p_drain):
    """Output power over drain-supply power, in percent."""
    if not p_drain > 0:
        raise MeasureError("drain supply power must be positive")
    return 100 * p_out / p_drain


def zero_phase(f, z, near=None):
    """Frequency where the phase of z falls through zero (inductive to capacitive).

    Among several such crossings the one nearest `near` is taken, or without
    `near` the one with the largest |z|.
    """
    f, z = _clean(f, z)
    phase = np.angle(z)
    crossings = []
    for i in np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]:
        if phase[i] - phase[i + 1] > math.pi:
            continue
        share = phase[i] / (phase[i] - phase[i + 1])
        f_zero = f[i] + share * (f[i + 1] - f[i])
        magnitude = abs(z[i]) + share * (abs(z[i + 1]) - abs(z[i]))
        crossings.append((f_zero, magnitude))
    if not crossings:
        raise MeasureError("phase never falls through zero")
    if near is not None:
        return min(crossings, key=lambda c: abs(c[0] - near))[0]
    return max(crossings, key=lambda c: c[1])[0]


def magnitude_peak(f, z):
    """Frequency of the largest |z|, refined by a parabola through three points."""
    f, z = _clean(f, z)
    m = np.abs(z)
    i = int(np.argmax(m))
    if i == 0 or i == len(m) - 1:
        raise MeasureError("magnitude peak at the edge of the sweep")
    y0, y1, y2 = m[i - 1], m[i], m[i + 1]
    f0, f1, f2 = f[i - 1], f[i], f[i + 1]
    denominator = (f0 - f1) * (f0 - f2) * (f1 - f2)
    a = (f2 * (y1 - y0) + f1 * (y0 - y2) + f0 * (y2 - y1)) / denominator
    b = (f2**2 * (y0 - y1) + f1**2 * (y2 - y0) + f0**2 * (y1 - y2)) / denominator
    return -b / (2 * a)


def crossings(t, v, level, rising=True, t_start=None, t_end=None):
    """Times at which v crosses level in one direction, linearly interpolated, inside [t_start, t_end]."""
    t, v = _clean(t, v)
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    low = -np.inf if t_start is None else t_start
    high = np.inf if t_end is None else t_end
    return times[(times >= low) & (times <= high)]


def first_crossing(t, v, level, rising=True, t_start=None, t_end=None):
    found = crossings(t, v, level, rising, t_start, t_end)
    if not found.size:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} through {level:g} in the window")
    return float(found[0])


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: the abscissa and one array per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 3:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    x = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], x):
            raise MeasureError(f"{path}: abscissa columns differ")
    return x, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
