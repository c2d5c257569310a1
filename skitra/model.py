"""Driver model: the detector record a die gives at test, and the driver in normal mode.

In trim mode the injector steers its tail current I between dp and dn, a differential
square wave of +-I/2 whose odd harmonics are 2I/(n pi). Each reaches rfout
through the transimpedance Zt(nf, code) of the tank's AC run at that code.
The detector's diode sits near threshold, where it rectifies exponentially,
so its reading is K ln mean(exp(v/Vx)) over the rfout waveform v, which is
K ln I0(A/Vx) for a sine of peak A. K and Vx are fitted to the detector's
curve at the corner, so the harmonics count as the detector weighs them.

In normal mode each drain is held at zero by its switch for half a period
and follows the tank for the other half, a half-sine that the switch's body
diode keeps from going below zero. The winding holds each drain's mean at
Veff = Vpa - I Ron, which sets the half-sine's peak, pi Veff with the tank
tuned. The tank is the transformer's primary in parallel with the
capacitance and loss of the bank and the devices at the drains, and its
conductance takes the power. With the tank capacitive a switch closes on a
charged drain and discharges it. The square drive current's harmonics
through the tank and the transitions' loss from vdd_pa come on top. The
transformer takes its share of the tank power to the load through the
network efficiency.
"""

import math
from dataclasses import dataclass

import numpy as np

from skitra import measure, xfmr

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


# normal mode

PARAMETERS = ("vdd_pa_v", "ron_ohm", "transition_loss_w", "transition_s", "lscale")
ORDERS = (1, 3, 5)
# halves' coupling of the transformer in every bench
KH = 0.55


@dataclass(frozen=True)
class Pair:
    """Pair and pre-driver at a corner: drain supply, effective on-resistance, transition."""
    vdd_pa_v: float
    ron_ohm: float
    transition_loss_w: float
    transition_s: float
    lscale: float = 1.0

    def __post_init__(self):
        values = [getattr(self, name) for name in PARAMETERS]
        if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
            raise ModelError(f"pair parameters must be finite numbers: {values}")
        if not (self.vdd_pa_v > 0 and self.ron_ohm >= 0 and self.transition_loss_w >= 0 and self.lscale > 0):
            raise ModelError("drain supply and lscale must be positive, on-resistance and loss not negative")
        if not 0 <= self.transition_s < 1 / (3 * F0):
            raise ModelError("transition must lie between zero and a third of a period")

    @property
    def transformer(self):
        return xfmr.Transformer().scaled(self.lscale)


def pair_from(parameters):
    """Pair from a mapping that holds every parameter and nothing else."""
    if set(parameters) != set(PARAMETERS):
        raise ModelError(f"pair parameters must be exactly {', '.join(PARAMETERS)}, got {sorted(parameters)}")
    try:
        values = {name: float(parameters[name]) for name in PARAMETERS}
    except (TypeError, ValueError) as error:
        raise ModelError(f"pair parameter is not a number: {error}") from None
    return Pair(**values)


@dataclass(frozen=True)
class Tank:
    """Differential capacitance and conductance across the drains besides the primary, and each drain's
    own capacitance to vss."""
    c_farad: float
    g_siemens: float
    c_drain_farad: float = 0.0

    def admittance(self, f):
        return self.g_siemens + 2j * math.pi * f * self.c_farad


def tank_from_impedance(z_drains, transformer, f_cm=None, kh=KH, f0=F0):
    """Tank at a code from the differential impedance of its AC run at f0, and from its common-mode
    resonance f_cm, where each drain's capacitance meets Lh (1 - kh) to the centre tap."""
    rest = 1 / complex(z_drains) - 1 / xfmr.primary_impedance(transformer, f0)
    c_drain = 0.0
    if f_cm is not None:
        if not f_cm > 0:
            raise ModelError("common-mode resonance must be positive")
        c_drain = 1 / ((2 * math.pi * f_cm) ** 2 * xfmr.half_leakage(kh, transformer.lp))
    return Tank(rest.imag / (2 * math.pi * f0), rest.real, c_drain)


def drain_impedance(transformer, tank, f):
    return 1 / (1 / xfmr.primary_impedance(transformer, f) + tank.admittance(f))


def sinc(x):
    return 1.0 if x == 0 else math.sin(x) / x


def current_shape(order, transition_s, f0=F0):
    """Harmonic of the drive current against its fundamental: 1/n for a square, rounded by the transition."""
    x = math.pi * transition_s * f0
    return sinc(order * x) / (order * sinc(x))


@dataclass(frozen=True)
class Drains:
    """Drain waveform at a tank phase, per volt of Veff, the drains' mean."""
    peak: float
    harmonics: dict


def drains_at(phase):
    """An open drain follows the tank, sin(theta + phase), held at zero by its switch's body diode.

    A drain averages Veff, so the half-sine's peak is 2 pi Veff / (1 + cos phase), pi Veff when tuned.
    The harmonics are those of the two drains' difference.
    """
    if not abs(phase) < math.pi / 2:
        raise ModelError("tank phase must lie within 90 degrees")
    # fine steps, because the closing drain jumps
    steps = 16 * SAMPLES
    theta = 2 * math.pi * (np.arange(steps) + 0.5) / steps
    drain = np.where(theta < math.pi, np.maximum(0.0, np.sin(theta + phase)), 0.0)
    difference = drain - np.roll(drain, steps // 2)
    peak = 2 * math.pi / (1 + math.cos(phase))
    harmonics = {n: peak * 2 * np.mean(difference * np.exp(-1j * n * theta)) for n in ORDERS}
    return Drains(peak, harmonics)


def hard_closing(tank, drains, phase, f0=F0):
    """Conductance at the fundamental that stands for discharging each drain at its switch's closing.

    With the tank capacitive the closing drain still holds peak sin|phase|, so each cycle loses
    C_drain (peak sin phase)^2 f0 per volt of Veff squared.
    """
    if phase >= 0:
        return 0.0
    return 2 * tank.c_drain_farad * f0 * (drains.peak * math.sin(phase) / abs(drains.harmonics[1])) ** 2


@dataclass(frozen=True)
class Operating:
    veff_v: float
    current_a: float
    v1: complex
    drains: Drains


def operating_point(pair, tank, transformer, f0=F0):
    """Veff and the supply current I from Vpa = Veff + I Ron and Veff I = |V1|^2 (G1 + Ghard) / 2."""
    z1 = drain_impedance(transformer, tank, f0)
    g1 = (1 / z1).real
    if not g1 > 0:
        raise ModelError("tank must absorb power at the carrier")
    phase = math.atan2(z1.imag, z1.real)
    drains = drains_at(phase)
    gain = abs(drains.harmonics[1])
    conductance = g1 + hard_closing(tank, drains, phase, f0)
    veff = pair.vdd_pa_v / (1 + 0.5 * gain**2 * conductance * pair.ron_ohm)
    current = 0.5 * gain**2 * veff * conductance
    return Operating(veff, current, gain * veff * np.exp(1j * phase), drains)


@dataclass(frozen=True)
class Figures:
    pout_dbm: float
    drain_eff_pct: float
    h3_dbc: float
    vd_peak_v: float
    drain_w: float


def normal_mode(pair, tank, f0=F0, transformer=None):
    """Output power, drain efficiency, third harmonic at the load and drain peak for one tank."""
    transformer = pair.transformer if transformer is None else transformer
    point = operating_point(pair, tank, transformer, f0)

    # load power from the primary's share of the tank
    p_primary = 0.5 * abs(point.v1) ** 2 * (1 / xfmr.primary_impedance(transformer, f0)).real
    p_out = p_primary * xfmr.network_efficiency(transformer, f0)
    p_drain = pair.vdd_pa_v * point.current_a + pair.transition_loss_w

    # clamped half-sines, and the square drive current's harmonics through the tank, taken in phase
    load = {}
    phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    drains = np.zeros(SAMPLES)
    for order in ORDERS:
        f = order * f0
        clamped = point.veff_v * point.drains.harmonics[order]
        driven = 0.0 if order == 1 else (2 * point.current_a / math.pi * current_shape(order, pair.transition_s, f0)
                                         * drain_impedance(transformer, tank, f))
        load[order] = (abs(clamped) + abs(driven)) * abs(xfmr.load_voltage_ratio(transformer, f))
        drains += np.real((clamped + driven) * np.exp(1j * order * phase))

    return Figures(
        pout_dbm=measure.dbm(p_out),
        drain_eff_pct=measure.drain_efficiency(p_out, p_drain),
        h3_dbc=measure.dbc(load[3], load[1]),
        vd_peak_v=float(drains.max()),
        drain_w=p_drain,
    )


def fit_transition(h3_ratio, ideal_ratio):
    """Transition that rounds a square wave's third harmonic by h3_ratio / ideal_ratio.

    sinc(3x)/sinc(x) falls from 1 at x = 0 to 0 at x = pi/3, so the root is bracketed.
    A reference with more third harmonic than a square gives no rounding.
    """
    if not (h3_ratio > 0 and ideal_ratio > 0):
        raise ModelError("third harmonic ratios must be positive")
    target = h3_ratio / ideal_ratio
    if target >= 1:
        return 0.0
    low, high = 0.0, math.pi / 3
    for _ in range(60):
        middle = (low + high) / 2
        if sinc(3 * middle) / sinc(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2 / (math.pi * F0)


def fit_pair(vdd_pa_v, lscale, z_reference, v1_reference, drain_current_a, h3_reference, f0=F0):
    """Pair parameters from a transient into a reference tank of impedance z_reference at f0.

    v1_reference is the drains' differential fundamental, drain_current_a the
    average vdd_pa current and h3_reference the load's third harmonic over its
    fundamental, all from that run. The reference is tuned, so it has no hard closing.
    """
    transformer = xfmr.Transformer().scaled(lscale)
    tank = tank_from_impedance(z_reference, transformer, f0=f0)
    z1 = complex(z_reference)
    g1 = (1 / z1).real
    if not g1 > 0:
        raise ModelError("reference tank must absorb power at the carrier")
    drains = drains_at(math.atan2(z1.imag, z1.real))
    gain = abs(drains.harmonics[1])

    # on-resistance from the drains' fundamental
    veff = abs(v1_reference) / gain
    current = 0.5 * gain**2 * veff * g1
    ron = (vdd_pa_v - veff) / current

    # the rest of the supply current goes in the transitions
    loss = vdd_pa_v * (drain_current_a - current)

    # transition from the square drive current's third harmonic through the reference
    ratio = abs(xfmr.load_voltage_ratio(transformer, 3 * f0) / xfmr.load_voltage_ratio(transformer, f0))
    clamped = abs(drains.harmonics[3]) / gain * ratio
    ideal = (2 * current / math.pi / 3) * abs(drain_impedance(transformer, tank, 3 * f0)) * ratio / abs(v1_reference)
    transition = fit_transition(max(h3_reference - clamped, 1e-12), ideal)
    return Pair(vdd_pa_v, ron, loss, transition, lscale)


def detector_output(curve_dbm, curve_v, pout_dbm):
    """vdet minus vdet_ref at the model's output power, from the detector's curve at the corner."""
    curve_dbm = np.asarray(curve_dbm, dtype=float)
    curve_v = np.asarray(curve_v, dtype=float)
    if curve_dbm.size < 2 or np.any(np.diff(curve_dbm) <= 0) or np.any(np.diff(curve_v) <= 0):
        raise ModelError("detector curve must rise with power")
    if not curve_dbm[0] <= pout_dbm <= curve_dbm[-1]:
        raise ModelError(f"{pout_dbm:.2f} dBm lies outside the detector's curve")
    return float(np.interp(pout_dbm, curve_dbm, curve_v))
