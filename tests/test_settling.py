# ============================================================================
# test_settling.py    Window means and settling times
# ============================================================================

import math

import numpy as np
import pytest

from ramuf.settling import SettlingError, settle_time, window_mean

TAU = 10e-6
BAND = 20e-3


def _exponential(step, start=5e-6):
    """0.9 V plus a step that decays with TAU from start."""
    time = np.linspace(0, 200e-6, 20001)
    value = np.where(time < start, 0.9, 0.9 + step * np.exp(-(time - start) / TAU))
    return time, value


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_exponential_settles_at_known_time(step):
    time, value = _exponential(step)
    expected = 5e-6 + TAU * math.log(abs(step) / BAND)
    assert settle_time(time, value, 0.9, 0.0, BAND) == pytest.approx(expected, rel=1e-3)


def test_twice_the_step_settles_later():
    time, small = _exponential(0.25)
    _, large = _exponential(0.5)
    delay = settle_time(time, large, 0.9, 0, BAND) - settle_time(time, small, 0.9, 0, BAND)
    assert delay == pytest.approx(TAU * math.log(2), rel=1e-3)


def test_inside_band_from_start_returns_start():
    time = np.linspace(0, 1e-3, 101)
    assert settle_time(time, np.full(101, 0.905), 0.9, 2e-4, BAND) == 2e-4


def test_still_outside_at_the_end_is_none():
    time = np.linspace(0, 1e-3, 101)
    value = np.full(101, 0.9)
    value[-1] = 1.0
    assert settle_time(time, value, 0.9, 0, BAND) is None
    value[-1], value[50] = 0.9, 1.0
    assert settle_time(time, value, 0.9, 0, BAND, stop=time[50]) is None
    assert settle_time(time, value, 0.9, 0, BAND) == pytest.approx(time[50] + 0.8 * (time[51] - time[50]))


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1.0, 1001)
    assert window_mean(time, 2 * time, 0.2, 0.4) == pytest.approx(0.6)
    assert window_mean(time, 2 * time, 0.4, 0.2 + 0.4) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "time, value, fault",
    [
        ([0.0, 1.0, 1.0], [0, 0, 0], "strictly rising"),
        ([0.0, 1.0], [0, 0, 0], "one length"),
        ([0.0, 1.0], [0, float("nan")], "finite"),
    ],
)
def test_bad_input_raises(time, value, fault):
    with pytest.raises(SettlingError, match=fault):
        settle_time(time, value, 0.0, 0.0, BAND)


def test_empty_window_raises():
    with pytest.raises(SettlingError, match="fewer than two samples"):
        window_mean([0.0, 1.0, 2.0], [0, 0, 0], 1.2, 1.8)
