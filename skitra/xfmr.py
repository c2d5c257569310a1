"""Transformer calculator for the skitra output network.

Efficiency follows equation (1) of "Sonnet EM Simulation of High Power
Transformers for RF Power Amplifiers" (Section 2), and the reflected load
follows its equation (3) (Section 4).
"""

import math
from dataclasses import dataclass

F0 = 1.8e9
# load across the secondary at the pads, rfout to rfout_ret, as in every deck
RLOAD = 50.0


@dataclass(frozen=True)
class Transformer:
    lp: float = 9.0e-9
    ls: float = 2.6e-9
    k: float = 0.756
    q: float = 14.0
    f: float = F0

    @property
    def omega(self):
        return 2 * math.pi * self.f

    @property
    def n(self):
        return math.sqrt(self.ls / self.lp)

    @property
    def rp(self):
        return self.omega * self.lp / self.q

    @property
    def rs(self):
        return self.omega * self.ls / self.q

    def scaled(self, lscale):
        return Transformer(self.lp * lscale, self.ls * lscale, self.k, self.q, self.f)


def efficiency(x, k, qp, qs=None):
    """Equation (1) with x = omega*Lp / (RL/N^2)."""
    qs = qp if qs is None else qs
    loss_secondary = x / qs
    loss_primary = ((loss_secondary + 1) / (k * x)) ** 2 * x / qp
    return 1 / (loss_primary + loss_secondary + 1)


def best_ratio(k, q, low=0.05, high=20.0, steps=200):
    """x at the efficiency maximum, by golden-section search."""
    golden = (math.sqrt(5) - 1) / 2
    a, b = low, high
    for _ in range(steps):
        c = b - golden * (b - a)
        d = a + golden * (b - a)
        if efficiency(c, k, q) > efficiency(d, k, q):
            b = d
        else:
            a = c
    return (a + b) / 2


def reflected_load(t, rl=RLOAD):
    """Equation (3): Rr = (RL + rs) k^2 / n^2."""
    return (rl + t.rs) * t.k**2 / t.n**2


def primary_impedance(t, f=None, rl=RLOAD):
    """Differential impedance into the primary with the load on the secondary.

    Referred-to-primary model: rp, then the leakage (1 - k^2) Lp, then Rr in
    parallel with the magnetising k^2 Lp.
    """
    omega = 2 * math.pi * (t.f if f is None else f)
    rr = reflected_load(t, rl)
    magnetising = 1j * omega * t.k**2 * t.lp
    leakage = 1j * omega * (1 - t.k**2) * t.lp
    return t.rp + leakage + rr * magnetising / (rr + magnetising)


def network_efficiency(t, f=None, rl=RLOAD):
    """Load power over primary power: the primary's own loss, then the secondary's."""
    z = primary_impedance(t, f, rl)
    return (1 - t.rp / z.real) * rl / (rl + t.rs)


def load_voltage_ratio(t, f=None, rl=RLOAD):
    """Load voltage over primary voltage, through the referred network and the ideal ratio n/k."""
    omega = 2 * math.pi * (t.f if f is None else f)
    rr = reflected_load(t, rl)
    magnetising = 1j * omega * t.k**2 * t.lp
    shunt = rr * magnetising / (rr + magnetising)
    return shunt / primary_impedance(t, f, rl) * (t.n / t.k) * rl / (rl + t.rs)


def drain_load(t, rl=RLOAD):
    """Parallel equivalent at f: (Rp, Cp) that the tank sees across the drains."""
    z = primary_impedance(t, rl=rl)
    y = 1 / z
    rp = 1 / y.real
    cp = -y.imag / t.omega
    return rp, cp


def tank_impedance(t, c_tank, f, rl=RLOAD):
    """Differential impedance at the drains with c_tank across them."""
    y = 1 / primary_impedance(t, f, rl) + 2j * math.pi * f * c_tank
    return 1 / y


def half_leakage(kh, lp=9.0e-9):
    """Lh (1 - kh): inductance from each drain to the centre tap in common mode, at a fixed differential lp."""
    if not 0 <= kh < 1:
        raise ValueError(f"kh {kh} outside 0 to 1")
    lh = lp / 2 / (1 + kh)
    return lh * (1 - kh)
