"""Driver model, trim-mode part: the detector record a die gives at test.

The injector steers its tail current I between dp and dn, a differential
square wave of +-I/2 whose odd harmonics are 2I/(n pi). Each reaches rfout
through the transimpedance Zt(nf, code) of the tank's AC run at that code.
The detector's diode sits near threshold, where it rectifies exponentially,
so its reading is K ln mean(exp(v/Vx)) over the rfout waveform v, which is
K ln I0(A/Vx) for a sine of peak A. K and Vx are fitted to the detector's
curve at the corner, so the harmonics count as the detector weighs them.
"""

import math
from dataclasses import dataclass

import numpy as np

from skitra import measure

F0 = 1.8e9
TRIM_FREQUENCIES = (1.71e9, 1.89e9)
CODES = 16
RLOAD = 50.0
HARMONICS = (1, 3, 5)
SAMPLES = 512
RECTIFIER_TOP_V = 0.45


class ModelError(ValueError):
    pass


def injector_harmonic(tail_a, order):
    """Peak differential drive current at harmonic order of the carrier."""
    if not tail_a > 0:
        raise ModelError("injector tail current must be positive")
    if order % 2 == 0:
        return 0.0
    return 2 * tail_a / (order * math.pi)


def transimpedance_at(f, zt, freq):
    """Complex rfout per ampere of differential drive, interpolated at freq."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= freq <= f[-1]:
        raise ModelError(f"{freq / 1e9:.3f} GHz lies outside the tank sweep")
    return complex(np.interp(freq, f, np.real(zt)), np.interp(freq, f, np.imag(zt)))


def rfout_waveform(transimpedance, freq, tail_a):
    """One period of rfout; transimpedance(f) gives Zt at any harmonic frequency."""
    phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    wave = np.zeros(SAMPLES)
    for order in HARMONICS:
        # square-wave drive: sine harmonics, all in phase
        drive = -1j * injector_harmonic(tail_a, order)
        wave += np.real(transimpedance(order * freq) * drive * np.exp(1j * order * phase))
    return wave


@dataclass(frozen=True)
class Rectifier:
    gain_v: float
    vx_v: float
    offset_v: float = 0.0

    def reading(self, wave):
        x = np.asarray(wave, dtype=float) / self.vx_v
        top = x.max()
        return float(self.offset_v + self.gain_v * (top + math.log(np.mean(np.exp(x - top)))))

    def sine_reading(self, amplitude):
        return self.offset_v + self.gain_v * np.log(np.i0(np.asarray(amplitude, dtype=float) / self.vx_v))


def fit_rectifier(amplitudes, readings, top=RECTIFIER_TOP_V):
    """K, Vx and the reading's offset, fitted to the curve up to top volts peak.

    The offset holds the mismatch of vdet against vdet_ref. Vx is scanned on
    a fixed grid, and K and the offset found by least squares at each.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if amplitudes.shape != readings.shape or not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(readings))):
        raise ModelError("detector levels must be finite pairs")
    inside = (amplitudes > 0) & (amplitudes <= top)
    if inside.sum() < 4:
        raise ModelError(f"need at least four detector levels up to {top} V peak")
    order = np.argsort(amplitudes[inside])
    if np.any(np.diff(readings[inside][order]) <= 0):
        raise ModelError("detector reading does not rise with level")
    best = None
    for vx in np.linspace(0.01, 0.3, 581):
        law = np.log(np.i0(amplitudes[inside] / vx))
        basis = np.column_stack([law, np.ones(law.size)])
        (gain, offset), *_ = np.linalg.lstsq(basis, readings[inside], rcond=None)
        residual = float(np.sqrt(np.mean((basis @ [gain, offset] - readings[inside]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, Rectifier(float(gain), float(vx), float(offset)))
    return best[1]


def trim_record(tank, tail_a, rectifier, vdet_ref_v):
    """Rows (code, freq_hz, vdet_v, vdet_ref_v) for every code at both frequencies.

    tank maps each code to (f, zt), the transimpedance sweep of its AC runs.
    """
    if sorted(tank) != list(range(CODES)):
        raise ModelError(f"tank runs are needed at codes 0 to {CODES - 1}")
    rows = []
    for code in range(CODES):
        f, zt = tank[code]
        for freq in TRIM_FREQUENCIES:
            wave = rfout_waveform(lambda at: transimpedance_at(f, zt, at), freq, tail_a)
            rows.append((code, freq, vdet_ref_v + rectifier.reading(wave), vdet_ref_v))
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
