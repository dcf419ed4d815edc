# ============================================================================
# test_loop.py    Double injection and phase margin
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from ramuf.loop import LoopError, follower_loop_gain, phase_margin, vtoi_closed_loop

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


def test_mismatched_lengths_raise():
    with pytest.raises(LoopError, match="length"):
        phase_margin(FREQ[:-1], _two_pole(FREQ))


# ============================================================================
# Loop gain from the closed-loop response
# ============================================================================


def test_follower_loop_gain_inverts_the_closed_loop():
    gain = _two_pole(FREQ)
    np.testing.assert_allclose(follower_loop_gain(gain / (1 + gain)), gain, rtol=1e-6)


def test_follower_loop_gain_gives_the_two_pole_margin():
    gain = _two_pole(FREQ)
    margin, crossing = phase_margin(FREQ, follower_loop_gain(gain / (1 + gain)))
    expected, expected_crossing = _exact_margin(P2)
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)


def test_follower_loop_gain_of_positive_feedback_has_the_wrong_sign():
    gain = _two_pole(FREQ)
    # H = T / (1 - T) for a loop closed with the wrong sign
    flipped = follower_loop_gain(gain / (1 - gain))
    assert np.real(flipped[0]) < 0


def test_follower_loop_gain_refuses_a_unity_response():
    with pytest.raises(LoopError):
        follower_loop_gain(np.array([0.5, 1.0, 0.2]))


def test_phase_margin_accepts_a_lagging_start_when_told():
    # a third pole at 200 kHz puts the phase near -111 degrees at 100 kHz
    band = FREQ >= 1e5
    gain = _two_pole(FREQ[band]) / (1 + 1j * FREQ[band] / 2e5)
    with pytest.raises(LoopError):
        phase_margin(FREQ[band], gain)
    margin, _ = phase_margin(FREQ[band], gain, max_start_lag_deg=135)
    assert 0 < margin < 90


# ============================================================================
# V-to-I closed loop
# ============================================================================


def test_vtoi_closed_loop_with_and_without_sense():
    freq = np.logspace(5, 8, 31)
    closed = _two_pole(freq) / (1 + _two_pole(freq))
    z = 0.8 * np.exp(-1j * freq / 1e8)
    vcm = 0.01 * z
    sense = 0.3 * z

    # F follows z - VCM on top of the sense node
    f = closed * (z - vcm) + sense
    assert np.allclose(vtoi_closed_loop(f, z, sense, vcm), closed)
    assert not np.allclose(vtoi_closed_loop(f, z), closed)

    # No sense node: F follows z
    assert np.allclose(vtoi_closed_loop(closed * z, z), closed)

    # A swapped difference is a loop of the opposite sign
    swapped = vtoi_closed_loop(f, z, -sense + 2 * f, vcm)
    assert np.allclose(swapped, -closed)


def test_vtoi_closed_loop_refuses_bad_input():
    z = np.ones(4, dtype=complex)
    with pytest.raises(LoopError, match="go together"):
        vtoi_closed_loop(z, z, sense=z)
    with pytest.raises(LoopError, match="one length"):
        vtoi_closed_loop(z, z[:3])
    with pytest.raises(LoopError, match="not finite"):
        vtoi_closed_loop(z, z, z, z)
