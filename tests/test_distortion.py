# ============================================================================
# test_distortion.py    THD of non-uniform transient waveforms
# ============================================================================

import numpy as np
import pytest

from ramuf.distortion import DistortionError, harmonics, thd_pct

F0       = 10e3
PERIOD   = 1 / F0
SETTLE   = 3 * PERIOD
STOP     = SETTLE + 10 * PERIOD


def uneven_grid(seed=1, stop=STOP):
    # Steps between T/400 and T/40 in random order, with the stop time hit exactly
    rng = np.random.default_rng(seed)
    steps = rng.uniform(PERIOD / 400, PERIOD / 40, size=int(stop / (PERIOD / 400)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop]
    return np.append(t, stop)


def waveform(t, a1=0.2, a2=0.0, a3=0.0):
    w = 2 * np.pi * F0
    return 0.9 + a1 * np.sin(w * t + 0.3) + a2 * np.sin(2 * w * t + 1.1) + a3 * np.sin(3 * w * t - 0.7)


def test_known_second_and_third_harmonic():
    t = uneven_grid()
    assert np.ptp(np.diff(t)) > PERIOD / 100
    a1, a2, a3 = 0.2, 0.002, 0.001
    expected = 100 * np.hypot(a2, a3) / a1
    got = thd_pct(t, waveform(t, a1, a2, a3), F0, settle=SETTLE, periods=10)
    assert got == pytest.approx(expected, rel=0.01)
    amplitudes = harmonics(t, waveform(t, a1, a2, a3), F0, settle=SETTLE, periods=10)
    np.testing.assert_allclose(amplitudes[:3], [a1, a2, a3], rtol=1e-3)


def test_pure_sine_is_clean():
    t = uneven_grid(seed=2)
    assert thd_pct(t, waveform(t), F0, settle=SETTLE, periods=10) < 0.001


def test_whole_periods_only():
    # A start half a period in still takes nine whole periods
    t = uneven_grid()
    y = waveform(t, 0.2, 0.002)
    assert thd_pct(t, y, F0, settle=SETTLE + 0.5 * PERIOD) == pytest.approx(1.0, rel=0.01)


def test_repeated_breakpoints_are_accepted():
    t = uneven_grid()
    t = np.sort(np.concatenate([t, t[100:105]]))
    assert thd_pct(t, waveform(t, 0.2, 0.002), F0, settle=SETTLE, periods=10) == pytest.approx(1.0, rel=0.01)


def test_fewer_periods_than_asked_raise():
    t = uneven_grid()
    with pytest.raises(DistortionError, match="asked for 11 whole periods .* only 10 remain"):
        thd_pct(t, waveform(t), F0, settle=SETTLE, periods=11)
    with pytest.raises(DistortionError, match="no whole period"):
        thd_pct(t, waveform(t), F0, settle=STOP - 0.5 * PERIOD)


def test_bad_input_raises():
    t = uneven_grid()
    y = waveform(t)
    with pytest.raises(DistortionError, match="not in increasing order"):
        thd_pct(t[::-1], y, F0)
    with pytest.raises(DistortionError, match="NaN"):
        thd_pct(t, np.where(t > SETTLE, np.nan, y), F0)
    with pytest.raises(DistortionError, match="too few for 10 harmonics"):
        thd_pct(t, y, F0, points_per_period=16)
