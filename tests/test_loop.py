# ============================================================================
# test_loop.py    Double injection and phase margin
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from ramuf.loop import LoopError, double_injection, phase_margin

FREQ = np.logspace(1, 9, 8 * 40 + 1)
A0 = 1000.0
P1 = 1e4
P2 = 10e6


def _two_pole(freq, a0=A0, p1=P1, p2=P2):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def _exact_margin(p2):
    crossing = brentq(lambda f: abs(_two_pole(f, p2=p2)) - 1, 1e3, 1e10)
    return 180 + np.degrees(np.angle(_two_pole(crossing, p2=p2))), crossing


def _probe_runs(amplifier, z_source, z_load):
    """vb and ip of a driver -A v_b behind z_source into a pin loaded by z_load."""
    vb = (z_load / (z_source + z_load)) / (1 + amplifier * z_load / (z_source + z_load))
    v = 1 / (1 / z_load + (1 + amplifier) / z_source)
    ip = v * (1 + amplifier) / z_source
    return vb, ip


@pytest.mark.parametrize("z_source, z_load", [(1e3, 1e9), (50e3, 100e3), (10.0, 1e4)])
def test_double_injection_gives_the_loaded_gain(z_source, z_load):
    amplifier = _two_pole(FREQ)
    vb, ip = _probe_runs(amplifier, z_source, z_load)
    expected = amplifier * z_load / (z_source + z_load)
    assert np.allclose(double_injection(vb, ip), expected, rtol=1e-9)


def test_margin_of_two_poles():
    margin, crossing = phase_margin(FREQ, _two_pole(FREQ))
    exact, exact_crossing = _exact_margin(P2)
    assert margin == pytest.approx(exact, abs=0.5)
    assert crossing == pytest.approx(exact_crossing, rel=0.02)


def test_margin_tells_a_pole_at_half_the_frequency():
    low, _ = phase_margin(FREQ, _two_pole(FREQ, p2=P2 / 2))
    assert low == pytest.approx(_exact_margin(P2 / 2)[0], abs=0.5)
    assert phase_margin(FREQ, _two_pole(FREQ))[0] - low > 10


def test_positive_feedback_raises():
    with pytest.raises(LoopError, match="not negative feedback"):
        phase_margin(FREQ, -_two_pole(FREQ))


def test_no_loop_raises():
    with pytest.raises(LoopError, match="no loop to judge"):
        phase_margin(FREQ, _two_pole(FREQ, a0=1.5))


def test_no_crossing_raises():
    with pytest.raises(LoopError, match="never crosses"):
        phase_margin(FREQ[:100], _two_pole(FREQ[:100]))


def test_several_crossings_raise():
    # a resonance of Q = 50 at 50 MHz lifts |T| above 1 again
    x = FREQ / 50e6
    gain = _two_pole(FREQ) / (1 - x**2 + 1j * x / 50)
    with pytest.raises(LoopError, match="crosses 1"):
        phase_margin(FREQ, gain)


def test_mismatched_runs_raise():
    with pytest.raises(LoopError, match="one length"):
        double_injection(np.ones(3), np.ones(4))
