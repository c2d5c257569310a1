import numpy as np
import pytest

from skitra.trim import TrimError, fit_vertex, pick

CODES = np.arange(16)


def tank_record(vertex, step=0.013, q=2.7):
    """Trim-mode amplitude of a tank detuned by (code - vertex) steps."""
    detune = (CODES - vertex) * step
    return 0.17 / np.sqrt(1 + (2 * q * detune) ** 2)


@pytest.mark.parametrize("vertex, code", [(-1.0, 0), (0.3, 0), (1.4, 1), (8.0, 8), (14.6, 15), (16.0, 15)])
def test_vertex_and_pick(vertex, code):
    amplitudes = tank_record(vertex)
    assert fit_vertex(CODES, amplitudes) == pytest.approx(vertex, abs=0.05)
    assert fit_vertex(CODES[::-1], amplitudes[::-1]) == pytest.approx(vertex, abs=0.05)
    assert pick(fit_vertex(CODES, amplitudes)) == code


def test_far_vertex_fails():
    with pytest.raises(TrimError):
        pick(fit_vertex(CODES, tank_record(16.8)))
    with pytest.raises(TrimError):
        pick(fit_vertex(CODES, tank_record(-1.6)))


def test_convex_record_fails():
    with pytest.raises(TrimError):
        fit_vertex(CODES, 0.34 - tank_record(7.0))


def test_flat_record_fails():
    with pytest.raises(TrimError):
        fit_vertex(CODES, np.full(16, 0.17) + 1e-5 * CODES)


def test_garbled_record_fails():
    amplitudes = tank_record(7.0)
    with pytest.raises(TrimError):
        fit_vertex(CODES[:-1], amplitudes)
    bad = amplitudes.copy()
    bad[3] = np.nan
    with pytest.raises(TrimError):
        fit_vertex(CODES, bad)
    with pytest.raises(TrimError):
        fit_vertex(CODES, -amplitudes)
    with pytest.raises(TrimError):
        fit_vertex(np.zeros(16), amplitudes)
